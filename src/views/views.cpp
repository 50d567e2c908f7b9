// ============================================================================
// views.cpp         LEF and library CDL writers
// ============================================================================
#include "views/views.h"

#include <sstream>

namespace avid {
namespace {

std::string rect_text(const Rect &r) {
    return "RECT " + um_text(r.x0) + " " + um_text(r.y0) + " " + um_text(r.x1) + " " + um_text(r.y1) + " ;";
}

void layer_groups(std::ostringstream &out, const std::vector<Shape> &shapes, const std::string &indent) {
    for (const char *layer : {"li1", "met1"}) {
        bool header = false;
        for (const auto &s : shapes) {
            if (s.layer != layer)
                continue;
            if (!header)
                out << indent << "LAYER " << layer << " ;\n";
            header = true;
            out << indent << "  " << rect_text(s.box) << "\n";
        }
    }
}

} // namespace

std::string lef_text(const Tech &tech, const DrawnCell &cell, bool tap) {
    const Template &t = tech.row_template;
    const std::string &name = cell.cell.name;
    std::ostringstream out;
    out << "# Written by avid cell; do not edit.\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << name << "\n";
    out << "  CLASS CORE" << (tap ? " WELLTAP" : "") << " ;\n";
    out << "  FOREIGN " << name << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  SIZE " << um_text(cell.width) << " BY " << um_text(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << t.site << " ;\n";

    Coord mark = tech.rules.drawn("ct.1") / 2;
    for (const auto &pin : cell.pins) {
        out << "  PIN " << pin << "\n";
        out << "    DIRECTION " << cell.direction.at(pin) << " ;\n";
        out << "    USE " << cell.use.at(pin) << " ;\n";
        out << "    PORT\n";
        if (pin == "VNB" || pin == "VPB") {
            Coord y = pin == "VNB" ? 0 : cell.height;
            out << "      LAYER " << (pin == "VNB" ? "pwell" : "nwell") << " ;\n";
            out << "        " << rect_text({t.site_width / 2 - mark, y - mark, t.site_width / 2 + mark, y + mark})
                << "\n";
        } else {
            auto it = cell.pin_shapes.find(pin);
            if (it == cell.pin_shapes.end() || it->second.empty())
                throw LayoutError(name + ": pin " + pin + " has no shapes");
            layer_groups(out, it->second, "      ");
        }
        out << "    END\n";
        out << "  END " << pin << "\n";
    }
    if (!cell.obstructions.empty()) {
        out << "  OBS\n";
        layer_groups(out, cell.obstructions, "    ");
        out << "  END\n";
    }
    out << "END " << name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string cdl_text(const Schematic &schematic) {
    std::ostringstream out;
    out << "* avid_hv library entry of " << schematic.name << "\n";
    out << "* Written by avid cell from the hand-written schematic; do not edit.\n";
    for (const auto &line : schematic.lines)
        out << line << "\n";
    return out.str();
}

} // namespace avid
