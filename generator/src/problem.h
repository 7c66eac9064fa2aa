// The placement and routing problem of one cell, on the site and track grid.
#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "cdl.h"
#include "row_template.h"
#include "rules.h"

namespace dustack {

struct Finger {
    std::string device;
    int copy = 0;
    char kind = 'n';
    int span = 0;                       // columns from one source/drain column to the other
    Coord w = 0, l = 0;
    int drain = -1, gate = -1, source = -1;  // net indices
    std::vector<int> contact_tracks;
    std::vector<int> gate_tracks;
};

struct FixedLine {
    int track = 0;
    int net = -1;
};

struct Reserved {
    int track = 0;
    int net = -1;                        // the only net allowed on this track
};

struct Problem {
    std::string cell;
    int tracks = 0;                      // index of the top track
    int edge_columns = 1;
    int break_columns = 2;               // least distance between source/drain columns of separate Activ islands
    int box_columns = 1;                 // a net's wires stay within its terminals' columns, widened by this
    int split_track = 0;                 // the ring's line, which only Metal2 crosses between the bands
    int min_width = 0, max_width = 0;    // in sites
    bool fixed_width = false;
    std::vector<std::string> nets;       // the ports first, in the schematic's order
    int port_count = 0;
    std::vector<int> ports;              // signal ports, each needs a pin node
    std::vector<std::string> directions; // INPUT where a port reaches gates only, else OUTPUT
    std::vector<Finger> fingers;
    std::vector<FixedLine> lines;
    std::vector<Reserved> reserved;
    std::vector<int> m2_forbidden;       // tracks where no Metal2 node may sit
    std::vector<int> stripe_only;        // band tracks where Metal1 belongs to source/drain stripes only
    std::vector<int> nmos_tracks, pmos_tracks;  // the contact tracks of each band
    std::vector<int> pin_tracks;
    std::vector<int> bias_tracks;        // tracks of the VBN and VBP lines
    std::vector<std::pair<int, int>> pairs;  // differential port pairs, X and X_N

    int net_index(const std::string& name) const;
    nlohmann::json to_json() const;
};

Problem build_problem(const Subckt& cell, const RowTemplate& row, const Rules& rules, int fixed_sites);

}  // namespace dustack
