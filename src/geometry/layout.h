// ============================================================================
// layout.h          shapes, labels and cells on the 5 nm grid
// ============================================================================
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace avid {

// ---- units ------------------------------------------------------------------

using Coord = std::int64_t;                 // one unit is 5 nm
constexpr Coord kGridNm = 5;

Coord from_um(double um);                   // throws when off the grid
bool on_grid(double um);
double to_um(Coord c);
std::string um_text(Coord c);               // shortest exact decimal text

// ---- shapes -----------------------------------------------------------------

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect &o) const {
        return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
    }
};

Rect grow(const Rect &r, Coord dx, Coord dy);
Rect bounding(const Rect &a, const Rect &b);
bool overlaps(const Rect &a, const Rect &b);

// Layer keys are the names of tech/layers.toml; "li1.pin" and "li1.label"
// select the pin and label purposes of li1.
struct Shape {
    std::string layer;
    Rect box;
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0, y = 0;
};

struct Instance {
    std::string cell;
    Coord x = 0, y = 0;
    bool mirror_x = false;
};

struct Cell {
    std::string name;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Instance> instances;

    void add(const std::string &layer, const Rect &box);
    void label(const std::string &layer, const std::string &text, Coord x, Coord y);
    std::vector<Rect> on(const std::string &layer) const;
};

class LayoutError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

} // namespace avid
