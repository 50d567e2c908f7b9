// ============================================================================
// layout.cpp        shapes, labels and cells on the 5 nm grid
// ============================================================================
#include "geometry/layout.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace avid {

// ---- units ------------------------------------------------------------------

bool on_grid(double um) {
    double units = um * 1000.0 / kGridNm;
    return std::fabs(units - std::llround(units)) < 1e-6;
}

Coord from_um(double um) {
    if (!on_grid(um)) {
        std::ostringstream text;
        text << um << " um is not on the " << kGridNm << " nm grid";
        throw LayoutError(text.str());
    }
    return static_cast<Coord>(std::llround(um * 1000.0 / kGridNm));
}

double to_um(Coord c) { return static_cast<double>(c) * kGridNm / 1000.0; }

std::string um_text(Coord c) {
    Coord nm = c * kGridNm;
    std::string sign = nm < 0 ? "-" : "";
    if (nm < 0)
        nm = -nm;
    std::string frac = std::to_string(nm % 1000);
    frac = std::string(3 - frac.size(), '0') + frac;
    while (!frac.empty() && frac.back() == '0')
        frac.pop_back();
    std::string text = sign + std::to_string(nm / 1000);
    if (!frac.empty())
        text += "." + frac;
    return text;
}

// ---- shapes -----------------------------------------------------------------

Rect grow(const Rect &r, Coord dx, Coord dy) { return {r.x0 - dx, r.y0 - dy, r.x1 + dx, r.y1 + dy}; }

Rect bounding(const Rect &a, const Rect &b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

bool overlaps(const Rect &a, const Rect &b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

void Cell::add(const std::string &layer, const Rect &box) {
    if (box.empty())
        throw LayoutError("empty " + layer + " shape in cell " + name);
    shapes.push_back({layer, box});
}

void Cell::label(const std::string &layer, const std::string &text, Coord x, Coord y) {
    labels.push_back({layer, text, x, y});
}

std::vector<Rect> Cell::on(const std::string &layer) const {
    std::vector<Rect> found;
    for (const auto &s : shapes)
        if (s.layer == layer)
            found.push_back(s.box);
    return found;
}

} // namespace avid
