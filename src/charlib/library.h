// ============================================================================
// library.h         avid lib: runs, job pool and Liberty files
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace avid {

struct LibraryOptions {
    std::vector<std::string> corners;     // process names, such as tt ss
    int jobs = 0;                         // 0: one a core
    std::string cells = "cells";          // .cell files
    std::string built = "build/cells";    // LEF views, for the areas
    std::string extracted = "build/extracted";
    std::string limits = "signoff/avid_hv.limits.toml";
    std::string out = "build/lib";
    std::string models;                   // default: the kit's combined library under PDK_ROOT
    std::string library = "avid_hv";
};

// Characterises every cell at every corner and writes one Liberty file a
// corner, or nothing when a run fails. Returns the exit status.
int run_library(const LibraryOptions &options);

} // namespace avid
