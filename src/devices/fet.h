// ============================================================================
// fet.h             thick-oxide FET and tap strip generators
// ============================================================================
#pragma once

#include <string>

#include "geometry/layout.h"
#include "tech/tech.h"

namespace avid {

enum class FetType { N, P };

struct FetSpec {
    std::string kit = "sky130";
    std::string device;       // sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5
    double w = 0, l = 0;      // um
    int nf = 1;
    int cuts = 2;
};

// Checked sizes on the grid; throws DeviceError naming the parameter and its
// legal range.
struct FetSize {
    FetType type = FetType::N;
    Coord w = 0, l = 0;
    int nf = 1;
};
FetSize check_fet(const Rules &rules, const FetSpec &spec);

class DeviceError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// Fingered device with shared diffusion, every source and drain contacted,
// one poly bar joining the gates beyond the diffusion, implants, hvi, hvntm
// for an nfet and nwell for a pfet. Origin at the diffusion's lower left.
Cell draw_fet(const Tech &tech, const FetSpec &spec, const std::string &name);

// ---- taps -------------------------------------------------------------------

enum class TapType { P, N };

struct TapSpec {
    std::string kit = "sky130";
    TapType type = TapType::P;
    double length = 0;        // um, along the strip
    int cuts = 2;
};

// Horizontal strip with licon and mcon arrays, li1 and met1 straps, its
// implant and hvi, and nwell around an n-tap. Origin at the tap's lower left.
Cell draw_tap(const Tech &tech, const TapSpec &spec, const std::string &name);

} // namespace avid
