#include "problem.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <nlohmann/json.hpp>

namespace dustack {

namespace {

const char* const kSupplies[] = {"VDD", "VSS", "VBN", "VBP"};

bool is_supply(const std::string& net) {
    return std::find(std::begin(kSupplies), std::end(kSupplies), net) != std::end(kSupplies);
}

}  // namespace

int Problem::net_index(const std::string& name) const {
    auto it = std::find(nets.begin(), nets.end(), name);
    if (it == nets.end()) throw Error(cell + ": no net " + name);
    return static_cast<int>(it - nets.begin());
}

Problem build_problem(const Subckt& cell, const RowTemplate& row, const Rules& rules, int fixed_sites) {
    Problem p;
    p.cell = cell.name;
    p.tracks = row.tracks;
    p.edge_columns = row.edge_columns;

    // NETS
    for (const char* supply : kSupplies)
        if (std::find(cell.ports.begin(), cell.ports.end(), supply) == cell.ports.end())
            throw Error(cell.name + ": port " + supply + " is missing; every cell carries the rails and both bias lines");
    std::set<std::string> seen;
    for (const auto& port : cell.ports) {
        if (!seen.insert(port).second) throw Error(cell.name + ": port " + port + " is listed twice");
        p.nets.push_back(port);
    }
    p.port_count = static_cast<int>(p.nets.size());
    for (const auto& device : cell.devices)
        for (const auto* net : {&device.drain, &device.gate, &device.source})
            if (seen.insert(*net).second) p.nets.push_back(*net);
    for (const auto& port : cell.ports)
        if (!is_supply(port)) p.ports.push_back(p.net_index(port));

    // FINGERS
    const Coord site = row.site_width;
    const Coord sd_reach = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_f");
    std::set<std::string> used;
    for (const auto& device : cell.devices) {
        const bool pmos = device.kind() == 'p';
        const Band& band = pmos ? row.pmos : row.nmos;
        if (device.body != (pmos ? "VDD" : "VSS"))
            throw Error(cell.name + ": " + device.name + " must have its body on " + (pmos ? "VDD" : "VSS"));
        const Coord l = to_nm(device.l_um);
        const Coord min_l = pmos ? rules.nm("Gat_a4") : rules.nm("Gat_a3");
        if (l < min_l) throw Error(cell.name + ": " + device.name + " is shorter than the thick-oxide minimum");
        const int fingers = device.m * device.ng;
        const Coord w = to_nm(device.w_um / device.ng);
        if (w > band.max_width)
            throw Error(cell.name + ": " + device.name + " finger width " + std::to_string(w) + " nm is above the band's " +
                        std::to_string(band.max_width) + " nm; give it more fingers");
        if (w < rules.nm("Act_a")) throw Error(cell.name + ": " + device.name + " finger is narrower than Act.a");
        const Coord half_reach = rules.nm("Cnt_a") / 2 + rules.nm("Cnt_c");
        std::vector<int> contacts;
        const Coord lo = band.low(w), hi = band.high(w);
        for (int track : band.contact_tracks)
            if (row.track_y(track) - half_reach >= lo && row.track_y(track) + half_reach <= hi) contacts.push_back(track);
        if (contacts.empty()) throw Error(cell.name + ": " + device.name + " is too narrow for a contact on a track");

        // A gate on a bias line contacts the line where the line runs on one of the band's gate tracks, and is
        // routed to it like any other net where it does not
        std::vector<int> gates;
        const int own_line = device.gate == "VBN" ? row.vbn_track : device.gate == "VBP" ? row.vbp_track : -1;
        const bool line_in_band = std::find(band.gate_tracks.begin(), band.gate_tracks.end(), own_line) != band.gate_tracks.end();
        for (int track : band.gate_tracks) {
            const bool bias_track = track == row.vbn_track || track == row.vbp_track;
            if (line_in_band) {
                if (track == own_line) gates.push_back(track);
            } else if (!bias_track) {
                gates.push_back(track);
            }
        }
        if (gates.empty()) throw Error(cell.name + ": no track for the gate of " + device.name);

        Finger f;
        f.device = device.name;
        f.kind = device.kind();
        f.w = w;
        f.l = l;
        f.span = static_cast<int>((l + sd_reach + site - 1) / site);
        f.drain = p.net_index(device.drain);
        f.gate = p.net_index(device.gate);
        f.source = p.net_index(device.source);
        f.contact_tracks = contacts;
        f.gate_tracks = gates;
        for (int k = 0; k < fingers; ++k) {
            f.copy = k;
            p.fingers.push_back(f);
        }
        used.insert({device.drain, device.gate, device.source});
    }
    for (int port : p.ports) {
        const auto complement = std::find(p.nets.begin(), p.nets.begin() + p.port_count, p.nets[port] + "_N");
        if (complement != p.nets.begin() + p.port_count)
            p.pairs.push_back({port, static_cast<int>(complement - p.nets.begin())});
        if (!used.count(p.nets[port])) throw Error(cell.name + ": port " + p.nets[port] + " reaches no device");
        bool channel = false;
        for (const auto& device : cell.devices) channel |= device.drain == p.nets[port] || device.source == p.nets[port];
        p.directions.push_back(channel ? "OUTPUT" : "INPUT");
    }

    // FIXED PARTS OF THE ROW
    p.lines = {{row.vss_track, p.net_index("VSS")}, {row.ring_track, p.net_index("VSS")},
               {row.vbn_track, p.net_index("VBN")}, {row.vbp_track, p.net_index("VBP")},
               {row.vdd_track, p.net_index("VDD")}};
    p.reserved = {{row.vss_track + 1, p.net_index("VSS")}, {row.vdd_track - 1, p.net_index("VDD")}};
    for (int track = 0; track <= row.tracks; ++track)
        if (track < row.metal2_low || track > row.metal2_high) p.m2_forbidden.push_back(track);
    p.stripe_only = row.nmos.contact_tracks;
    p.stripe_only.insert(p.stripe_only.end(), row.pmos.contact_tracks.begin(), row.pmos.contact_tracks.end());
    p.pin_tracks = row.pin_tracks;
    p.bias_tracks = {row.vbn_track, row.vbp_track};
    p.split_track = row.ring_track;
    p.nmos_tracks = row.nmos.contact_tracks;
    p.pmos_tracks = row.pmos.contact_tracks;

    // WIDTH RANGE
    int widest = 0, loosest = 0;
    for (char kind : {'n', 'p'}) {
        int spans = 0, count = 0;
        for (const auto& f : p.fingers)
            if (f.kind == kind) { spans += f.span; ++count; }
        if (count) {
            widest = std::max(widest, spans + 1 + 2 * p.edge_columns);
            loosest = std::max(loosest, spans + count * (1 + p.break_columns) + 2 * p.edge_columns);
        }
    }
    if (fixed_sites > 0) {
        if (fixed_sites < widest) throw Error(cell.name + ": " + std::to_string(fixed_sites) + " sites cannot hold its devices");
        if (fixed_sites < row.min_fill_sites) throw Error(cell.name + ": narrower than the template's least width");
        p.fixed_width = true;
        p.min_width = p.max_width = fixed_sites;
    } else {
        if (p.fingers.empty()) throw Error(cell.name + ": a cell without devices needs a fixed width");
        p.min_width = std::max(widest, row.min_fill_sites);
        p.max_width = std::max(loosest + 4, p.min_width);
    }
    return p;
}

nlohmann::json Problem::to_json() const {
    using nlohmann::json;
    json doc;
    doc["cell"] = cell;
    doc["tracks"] = tracks;
    doc["edge_columns"] = edge_columns;
    doc["break_columns"] = break_columns;
    doc["box_columns"] = box_columns;
    doc["split_track"] = split_track;
    doc["width"] = {{"min", min_width}, {"max", max_width}, {"fixed", fixed_width}};
    doc["nets"] = nets;
    doc["ports"] = ports;
    doc["directions"] = directions;
    json fingers_json = json::array();
    for (const auto& f : fingers)
        fingers_json.push_back({{"device", f.device}, {"copy", f.copy}, {"kind", std::string(1, f.kind)},
                                {"span", f.span}, {"w_nm", f.w}, {"l_nm", f.l}, {"drain", f.drain},
                                {"gate", f.gate}, {"source", f.source}, {"contact_tracks", f.contact_tracks},
                                {"gate_tracks", f.gate_tracks}});
    doc["fingers"] = fingers_json;
    json lines_json = json::array();
    for (const auto& line : lines) lines_json.push_back({{"track", line.track}, {"net", line.net}});
    doc["lines"] = lines_json;
    json reserved_json = json::array();
    for (const auto& r : reserved) reserved_json.push_back({{"track", r.track}, {"net", r.net}});
    doc["reserved"] = reserved_json;
    doc["m2_forbidden"] = m2_forbidden;
    doc["stripe_only"] = stripe_only;
    doc["nmos_tracks"] = nmos_tracks;
    doc["pmos_tracks"] = pmos_tracks;
    doc["pin_tracks"] = pin_tracks;
    doc["bias_tracks"] = bias_tracks;
    json pairs_json = json::array();
    for (auto [net, complement] : pairs) pairs_json.push_back({net, complement});
    doc["pairs"] = pairs_json;
    return doc;
}

}  // namespace dustack
