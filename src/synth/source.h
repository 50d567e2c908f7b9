// ============================================================================
// source.h          cell sources and hand-written schematics
// ============================================================================
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "devices/fet.h"

namespace avid {

class SourceError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// ---- schematic --------------------------------------------------------------

struct Device {
    std::string name;
    std::string model;
    std::string drain, gate, source, body;
    FetSpec spec;
};

struct Schematic {
    std::string path;
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<std::string> lines;   // the subcircuit as written, for the library CDL
};

Schematic read_schematic(const std::string &path, const std::string &cell);

// ---- cell source ------------------------------------------------------------

enum class CellKind { Logic, Tap };

struct CellSource {
    std::string path;
    std::string name;
    CellKind kind = CellKind::Logic;
    std::string schematic;            // path of the CDL
    std::vector<std::string> pins;    // LEF and .subckt order
    std::uint64_t rlimit = 0;
    std::uint64_t wire_rlimit = 0;    // wire-length search after the width
    unsigned seed = 0;
    int start_sites = 0;              // 0: search from the bound
    int max_sites = 0;
    std::vector<std::string> n_row, p_row;   // given row orders, nets and devices
    std::string joints = "either";           // either, side_by_side, upright
    std::map<std::string, std::vector<int>> tracks;   // given met1 tracks of a net's trunks
    std::map<std::string, std::string> functions;     // output to its Liberty function
};

CellSource read_cell_source(const std::string &path);

} // namespace avid
