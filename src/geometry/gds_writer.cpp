// ============================================================================
// gds_writer.cpp    GDSII stream output
// ============================================================================
#include "geometry/gds_writer.h"

#include <cmath>
#include <cstdint>
#include <fstream>

namespace avid {
namespace {

// ---- record types -----------------------------------------------------------

enum : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
    TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
    SNAME = 0x1206, TEXTTYPE = 0x1602, PRESENTATION = 0x1701, STRING = 0x1906, STRANS = 0x1A01,
};

class Stream {
  public:
    std::vector<unsigned char> bytes;

    void record(std::uint16_t type, const std::vector<unsigned char> &body = {}) {
        std::size_t length = body.size() + 4;
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes.insert(bytes.end(), body.begin(), body.end());
    }

    void shorts(std::uint16_t type, const std::vector<std::int16_t> &values) {
        std::vector<unsigned char> body;
        for (auto v : values) {
            body.push_back(static_cast<unsigned char>((v >> 8) & 0xff));
            body.push_back(static_cast<unsigned char>(v & 0xff));
        }
        record(type, body);
    }

    void ints(std::uint16_t type, const std::vector<std::int32_t> &values) {
        std::vector<unsigned char> body;
        for (auto v : values)
            for (int shift = 24; shift >= 0; shift -= 8)
                body.push_back(static_cast<unsigned char>((static_cast<std::uint32_t>(v) >> shift) & 0xff));
        record(type, body);
    }

    void text(std::uint16_t type, const std::string &s) {
        std::vector<unsigned char> body(s.begin(), s.end());
        if (body.size() % 2)
            body.push_back(0);
        record(type, body);
    }

    void reals(std::uint16_t type, const std::vector<double> &values) {
        std::vector<unsigned char> body;
        for (double v : values) {
            auto r = real8(v);
            body.insert(body.end(), r.begin(), r.end());
        }
        record(type, body);
    }

  private:
    void put16(std::uint16_t v) {
        bytes.push_back(static_cast<unsigned char>(v >> 8));
        bytes.push_back(static_cast<unsigned char>(v & 0xff));
    }

    // Excess-64 base-16 floating point of the GDSII format.
    static std::vector<unsigned char> real8(double value) {
        std::vector<unsigned char> out(8, 0);
        if (value == 0.0)
            return out;
        unsigned char sign = value < 0 ? 0x80 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * 72057594037927936.0)); // 2^56
        out[0] = static_cast<unsigned char>(sign | exponent);
        for (int i = 1; i < 8; ++i)
            out[i] = static_cast<unsigned char>((mantissa >> (8 * (7 - i))) & 0xff);
        return out;
    }
};

const std::pair<int, int> &lookup(const LayerMap &layers, const std::string &key) {
    auto it = layers.find(key);
    if (it == layers.end())
        throw LayoutError("layer " + key + " has no GDS number in tech/layers.toml");
    return it->second;
}

std::int32_t nm(Coord c) { return static_cast<std::int32_t>(c * kGridNm); }

} // namespace

std::vector<unsigned char> gds_bytes(const std::string &library, const std::vector<const Cell *> &cells,
                                     const LayerMap &layers) {
    // 2000-01-01 00:00:00 for both the modification and access times
    const std::vector<std::int16_t> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

    Stream gds;
    gds.shorts(HEADER, {600});
    gds.shorts(BGNLIB, stamp);
    gds.text(LIBNAME, library);
    gds.reals(UNITS, {1e-3, 1e-9});

    for (const Cell *cell : cells) {
        gds.shorts(BGNSTR, stamp);
        gds.text(STRNAME, cell->name);

        for (const auto &shape : cell->shapes) {
            auto [layer, datatype] = lookup(layers, shape.layer);
            const Rect &r = shape.box;
            gds.record(BOUNDARY);
            gds.shorts(LAYER, {static_cast<std::int16_t>(layer)});
            gds.shorts(DATATYPE, {static_cast<std::int16_t>(datatype)});
            gds.ints(XY, {nm(r.x0), nm(r.y0), nm(r.x1), nm(r.y0), nm(r.x1), nm(r.y1), nm(r.x0), nm(r.y1),
                          nm(r.x0), nm(r.y0)});
            gds.record(ENDEL);
        }

        for (const auto &label : cell->labels) {
            auto [layer, datatype] = lookup(layers, label.layer);
            gds.record(TEXT);
            gds.shorts(LAYER, {static_cast<std::int16_t>(layer)});
            gds.shorts(TEXTTYPE, {static_cast<std::int16_t>(datatype)});
            gds.shorts(PRESENTATION, {5}); // centre, middle
            gds.ints(XY, {nm(label.x), nm(label.y)});
            gds.text(STRING, label.text);
            gds.record(ENDEL);
        }

        for (const auto &inst : cell->instances) {
            gds.record(SREF);
            gds.text(SNAME, inst.cell);
            if (inst.mirror_x)
                gds.shorts(STRANS, {static_cast<std::int16_t>(0x8000)});
            gds.ints(XY, {nm(inst.x), nm(inst.y)});
            gds.record(ENDEL);
        }

        gds.record(ENDSTR);
    }

    gds.record(ENDLIB);
    return gds.bytes;
}

void write_gds(const std::string &path, const std::string &library, const std::vector<const Cell *> &cells,
               const LayerMap &layers) {
    auto bytes = gds_bytes(library, cells, layers);
    std::ofstream out(path, std::ios::binary);
    if (!out)
        throw LayoutError("cannot write " + path);
    out.write(reinterpret_cast<const char *>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    if (!out)
        throw LayoutError("cannot write " + path);
}

} // namespace avid
