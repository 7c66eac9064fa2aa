// Shapes of a solved cell, and its GDS and LEF views.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "problem.h"
#include "row_template.h"
#include "rules.h"
#include "solve.h"

namespace dustack {

struct CellLayout {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::map<std::string, std::string> directions;  // LEF direction of each signal port
    std::vector<std::string> ports;                 // in the schematic's order
};

CellLayout draw_cell(const Problem& p, const Solution& s, const RowTemplate& row, const Rules& rules);

// GDSII stream of one top cell, with layer numbers from the kit's layer map
void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path);

// LEF abstract: SIZE, SITE, PINs on the Metal1 of each port, the rest of the metal as OBS
void write_lef(const CellLayout& cell, const RowTemplate& row, const std::string& path);
void write_site_lef(const RowTemplate& row, const std::string& path);

}  // namespace dustack
