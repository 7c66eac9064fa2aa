// Shared types of the dustack layout generator.
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace dustack {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Coord = std::int64_t;  // nanometres

inline Coord to_nm(double um) {
    return static_cast<Coord>(um * 1000.0 + (um >= 0 ? 0.5 : -0.5));
}

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

struct Shape {
    std::string layer;  // kit layer name with purpose, e.g. "Metal1.drawing"
    Rect box;
    std::string net;    // empty where no net applies
};

struct Label {
    std::string layer;
    Coord x = 0, y = 0;
    std::string text;
};

}  // namespace dustack
