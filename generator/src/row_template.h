// The row template: site, tracks, rails, bias lines, bands and fixed edges.
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common.h"
#include "rules.h"

namespace dustack {

struct Band {
    char kind = 'n';
    Coord activ_edge = 0;     // Activ edge on the channel side, where every finger is aligned: NMOS top, PMOS bottom
    Coord max_width = 0;      // tallest finger
    Coord low(Coord w) const { return kind == 'n' ? activ_edge - w : activ_edge; }
    Coord high(Coord w) const { return kind == 'n' ? activ_edge : activ_edge + w; }
    std::vector<int> contact_tracks;   // derived: tracks whose contacts fit the tallest finger
    std::vector<int> gate_tracks;      // tracks where a gate contact may sit
};

struct RowTemplate {
    std::string site_name;
    Coord site_width = 0;
    Coord track_pitch = 0;
    int tracks = 0;                    // VDD rail track; the row is tracks * pitch high
    bool digibnd = false;
    Coord rail_width = 0;
    int vss_track = 0, vdd_track = 0;
    int vbn_track = 0, vbp_track = 0;
    int ring_track = 0;
    Coord ring_side_width = 0;         // Activ of a ring side, centred on the cell edge
    Coord tie_height = 0;              // Activ height of the ptap and ntap strips
    Band nmos, pmos;
    std::vector<int> pin_tracks;
    int metal2_low = 0, metal2_high = 0;  // tracks between which the cells' own Metal2 may sit
    int edge_columns = 1;              // columns beside each cell edge that hold no device
    int min_fill_sites = 2;
    Coord nwell_bottom = 0;
    Coord nwell_overhang = 0;          // past the left, right and top edges
    Coord tgo_overhang = 0;            // past every edge
    Coord psd_overhang = 0;            // of the tie strips past the bottom edge and the sides
    Coord pmos_psd_bottom = 0, pmos_psd_top = 0;

    Coord height() const { return static_cast<Coord>(tracks) * track_pitch; }
    Coord track_y(int track) const { return static_cast<Coord>(track) * track_pitch; }
    Coord column_x(int column) const { return site_width / 2 + static_cast<Coord>(column) * site_width; }

    static RowTemplate load(const std::filesystem::path& path, const Rules& rules);
};

// Sizes drawn at every routing node, derived from the kit's rules
struct NodeSizes {
    Coord m1_pad_w = 0, m1_pad_h = 0;  // Metal1 around a via or contact; pad_h is also the wire width
    Coord m2_width = 0, m2_end = 0;    // Metal2 wire width and its extension past an end node
    Coord via = 0, cont = 0;
    Coord poly_pad = 0;

    static NodeSizes derive(const Rules& rules);
};

}  // namespace dustack
