#include "row_template.h"

#include <algorithm>
#include <cmath>

#include <toml++/toml.hpp>

namespace dustack {

namespace {

class Reader {
public:
    Reader(const toml::table& table, std::string source) : table_(table), source_(std::move(source)) {}

    double number(const char* section, const char* key) const {
        auto node = table_[section][key];
        if (auto v = node.value<double>()) return *v;
        throw Error(source_ + ": [" + section + "] " + key + " is missing or not a number");
    }
    int integer(const char* section, const char* key) const {
        auto node = table_[section][key];
        if (auto v = node.value<int64_t>()) return static_cast<int>(*v);
        throw Error(source_ + ": [" + section + "] " + key + " is missing or not an integer");
    }
    std::string text(const char* section, const char* key) const {
        auto node = table_[section][key];
        if (auto v = node.value<std::string>()) return *v;
        throw Error(source_ + ": [" + section + "] " + key + " is missing or not a string");
    }
    bool flag(const char* section, const char* key) const {
        auto node = table_[section][key];
        if (auto v = node.value<bool>()) return *v;
        throw Error(source_ + ": [" + section + "] " + key + " is missing or not true or false");
    }
    std::vector<double> numbers(const char* section, const char* key) const {
        const toml::array* list = table_[section][key].as_array();
        if (!list) throw Error(source_ + ": [" + section + "] " + key + " is missing or not a list");
        std::vector<double> out;
        for (const auto& item : *list) {
            auto v = item.value<double>();
            if (!v) throw Error(source_ + ": [" + section + "] " + key + " holds a value that is not a number");
            out.push_back(*v);
        }
        return out;
    }
    std::vector<int> integers(const char* section, const char* key) const {
        std::vector<int> out;
        for (double v : numbers(section, key)) {
            if (v != std::floor(v)) throw Error(source_ + ": [" + section + "] " + key + " must hold whole tracks");
            out.push_back(static_cast<int>(v));
        }
        return out;
    }

private:
    const toml::table& table_;
    std::string source_;
};

void require(bool ok, const std::string& message) {
    if (!ok) throw Error(message);
}

}  // namespace

NodeSizes NodeSizes::derive(const Rules& rules) {
    NodeSizes s;
    s.via = rules.nm("V1_a");
    s.cont = rules.nm("Cnt_a");
    // Metal1 pad: endcap enclosure across x, side enclosure along y
    s.m1_pad_w = std::max(s.via + 2 * rules.nm("V1_c1"), s.cont + 2 * rules.nm("M1_c1"));
    s.m1_pad_h = std::max({s.via + 2 * rules.nm("V1_c"), s.cont + 2 * rules.nm("M1_c"), rules.nm("M1_a")});
    s.m2_width = std::max(s.via + 2 * rules.nm("Mn_c"), rules.nm("Mn_a"));
    s.poly_pad = s.cont + 2 * rules.nm("Cnt_d");
    return s;
}

RowTemplate RowTemplate::load(const std::filesystem::path& path, const Rules& rules) {
    toml::table table;
    try {
        table = toml::parse_file(path.string());
    } catch (const toml::parse_error& e) {
        if (!std::filesystem::exists(path)) throw Error("cannot open row template " + path.string());
        throw Error("garbled row template " + path.string() + ": " + std::string(e.description()));
    }
    const Reader r(table, path.string());
    RowTemplate t;
    t.site_name = r.text("site", "name");
    t.site_width = to_nm(r.number("site", "width"));
    t.track_pitch = to_nm(r.number("row", "track_pitch"));
    t.tracks = r.integer("row", "tracks");
    t.digibnd = r.flag("row", "digibnd");
    t.edge_columns = r.integer("row", "edge_columns");
    t.min_fill_sites = r.integer("row", "min_fill_sites");
    require(r.text("rails", "layer") == "Metal1", path.string() + ": rails must be on Metal1");
    t.rail_width = to_nm(r.number("rails", "width"));
    t.vss_track = r.integer("rails", "vss_track");
    t.vdd_track = r.integer("rails", "vdd_track");
    t.vbn_track = r.integer("bias", "vbn_track");
    t.vbp_track = r.integer("bias", "vbp_track");
    t.ring_track = r.integer("ring", "track");
    t.ring_side_width = to_nm(r.number("ring", "side_width"));
    t.nmos.kind = 'n';
    t.nmos.activ_edge = to_nm(r.number("nmos", "activ_top"));
    t.nmos.max_width = to_nm(r.number("nmos", "max_width"));
    t.nmos.gate_tracks = r.integers("nmos", "gate_tracks");
    t.pmos.kind = 'p';
    t.pmos.activ_edge = to_nm(r.number("pmos", "activ_bottom"));
    t.pmos.max_width = to_nm(r.number("pmos", "max_width"));
    t.pmos.gate_tracks = r.integers("pmos", "gate_tracks");
    t.pin_tracks = r.integers("pins", "tracks");
    const auto metal2 = r.integers("metal2", "tracks");
    require(metal2.size() == 2 && metal2[0] > t.vss_track && metal2[1] < t.vdd_track && metal2[0] < metal2[1],
            path.string() + ": [metal2] tracks needs a lower and an upper track between the rails");
    t.metal2_low = metal2[0];
    t.metal2_high = metal2[1];
    t.nwell_bottom = to_nm(r.number("wells", "nwell_bottom"));
    t.nwell_overhang = to_nm(r.number("wells", "nwell_overhang"));
    t.tgo_overhang = to_nm(r.number("wells", "tgo_overhang"));
    t.psd_overhang = to_nm(r.number("wells", "psd_overhang"));
    auto psd = r.numbers("wells", "pmos_psd");
    require(psd.size() == 2, path.string() + ": [wells] pmos_psd needs a lower and an upper edge");
    t.pmos_psd_bottom = to_nm(psd[0]);
    t.pmos_psd_top = to_nm(psd[1]);

    // DERIVED SIZES
    const std::string where = path.string() + ": ";
    const Coord cont = rules.nm("Cnt_a"), cont_activ = rules.nm("Cnt_c");
    t.tie_height = std::max(cont + 2 * cont_activ, rules.nm("Act_a"));
    const Coord half_reach = cont / 2 + cont_activ;
    for (int track = 0; track <= t.tracks; ++track) {
        const Coord y = t.track_y(track);
        for (Band* band : {&t.nmos, &t.pmos})
            if (y - half_reach >= band->low(band->max_width) && y + half_reach <= band->high(band->max_width))
                band->contact_tracks.push_back(track);
    }

    // RULE CHECKS OF THE TEMPLATE
    // Inside DigiBnd the kit's deck holds thick-oxide NWell enclosures to the thin-oxide values (NW.c, NW.e).
    const Coord grid = rules.nm("grid");
    for (Coord v : {t.site_width, t.track_pitch, t.rail_width, t.nmos.activ_edge, t.pmos.activ_edge, t.nwell_bottom,
                    t.nwell_overhang, t.tgo_overhang, t.psd_overhang, t.pmos_psd_bottom, t.pmos_psd_top, t.ring_side_width})
        require(v % grid == 0, where + "a length is off the " + std::to_string(grid) + " nm grid");
    require(t.track_pitch * t.tracks > to_nm(3.78), where + "the row must be taller than 3.78 um");
    require(t.vss_track == 0 && t.vdd_track == t.tracks, where + "rails sit on the first and last track");
    require(!t.nmos.contact_tracks.empty() && !t.pmos.contact_tracks.empty(), where + "a band holds no contact track");
    const NodeSizes node = NodeSizes::derive(rules);
    const Coord half_tie = t.tie_height / 2;
    const Coord tie_psd = half_tie + rules.nm("pSD_c1");
    const Coord nmos_top = t.nmos.activ_edge, nmos_bottom = t.nmos.low(t.nmos.max_width);
    require(nmos_bottom - tie_psd >= rules.nm("pSD_j1"), where + "NMOS band too close to the substrate tie's pSD (pSD.j1)");
    const Coord ring_y = t.track_y(t.ring_track);
    require(t.nwell_bottom - (ring_y + half_tie) >= (t.digibnd ? rules.nm("NW_f1_digibnd") : rules.nm("NW_f1")),
            where + "NWell too close to the ring (NW.f1)");
    const Coord pmos_bottom = t.pmos.activ_edge, pmos_top = t.pmos.high(t.pmos.max_width);
    require(pmos_bottom - t.nwell_bottom >= (t.digibnd ? rules.nm("NW_c") : rules.nm("NW_c1")), where + "PMOS band too close to the NWell edge (NW.c1)");
    require(t.pmos_psd_bottom <= pmos_bottom - rules.nm("pSD_i1") && t.pmos_psd_top >= pmos_top + rules.nm("pSD_i1"),
            where + "pmos_psd does not enclose the PFET gates (pSD.i1)");
    require(t.height() - half_tie - t.pmos_psd_top >= rules.nm("pSD_d1"), where + "pmos_psd too close to the NWell tie (pSD.d1)");
    require(t.pmos_psd_bottom - (ring_y + tie_psd) >= rules.nm("pSD_b"), where + "pmos_psd too close to the ring's pSD (pSD.b)");
    require(t.nwell_overhang >= (t.digibnd ? rules.nm("NW_e") : rules.nm("NW_e1")), where + "NWell overhang too small for the NWell tie (NW.e1)");
    require(t.nwell_overhang - half_tie >= (t.digibnd ? rules.nm("NW_e") : rules.nm("NW_e1")), where + "NWell top overhang too small for the NWell tie (NW.e1)");
    require(t.tgo_overhang - half_tie >= rules.nm("TGO_a") && t.tgo_overhang - t.ring_side_width / 2 >= rules.nm("TGO_a"),
            where + "ThickGateOx overhang too small for the ties (TGO.a)");
    require(t.ring_side_width >= rules.nm("Act_a"), where + "ring side narrower than Act.a");
    for (int track : t.nmos.gate_tracks)
        require(t.track_y(track) - cont / 2 - nmos_top >= rules.nm("Cnt_e") &&
                    (ring_y - half_tie) - (t.track_y(track) + node.poly_pad / 2) >= rules.nm("Gat_d"),
                where + "NMOS gate track " + std::to_string(track) + " is too close to Activ (Cnt.e, Gat.d)");
    for (int track : t.pmos.gate_tracks)
        require(pmos_bottom - (t.track_y(track) + cont / 2) >= rules.nm("Cnt_e") &&
                    (t.track_y(track) - node.poly_pad / 2) - (ring_y + half_tie) >= rules.nm("Gat_d"),
                where + "PMOS gate track " + std::to_string(track) + " is too close to Activ (Cnt.e, Gat.d)");
    const Coord rail_half = t.rail_width / 2;
    const Coord wide_space = t.rail_width > rules.nm("M1_e_w") ? rules.nm("M1_e") : rules.nm("M1_b");
    require(t.track_y(2) - node.m1_pad_h / 2 - rail_half >= wide_space, where + "VSS rail too wide for track 2 (M1.e)");
    require(rail_half >= half_tie, where + "rails must cover the tie contacts");
    return t;
}

}  // namespace dustack
