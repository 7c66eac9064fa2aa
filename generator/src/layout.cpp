#include "layout.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace dustack {

namespace {

const char* const kActiv = "Activ.drawing";
const char* const kPoly = "GatPoly.drawing";
const char* const kCont = "Cont.drawing";
const char* const kMetal1 = "Metal1.drawing";
const char* const kMetal2 = "Metal2.drawing";
const char* const kVia1 = "Via1.drawing";
const char* const kPsd = "pSD.drawing";
const char* const kNwell = "NWell.drawing";
const char* const kTgo = "ThickGateOx.drawing";
const char* const kDigi = "DigiBnd.drawing";
const char* const kBoundary = "prBoundary.drawing";
const char* const kMetal1Pin = "Metal1.pin";
const char* const kMetal1Text = "Metal1.text";

Rect box(Coord x0, Coord y0, Coord x1, Coord y1) { return {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)}; }
Rect centred(Coord x, Coord y, Coord w, Coord h) { return {x - w / 2, y - h / 2, x + w - w / 2, y + h - h / 2}; }

}  // namespace

CellLayout draw_cell(const Problem& p, const Solution& s, const RowTemplate& row, const Rules& rules) {
    CellLayout cell;
    cell.name = p.cell;
    cell.width = static_cast<Coord>(s.width) * row.site_width;
    cell.height = row.height();
    for (std::size_t i = 0; i < p.ports.size(); ++i) cell.directions[p.nets[p.ports[i]]] = p.directions[i];
    cell.ports.assign(p.nets.begin(), p.nets.begin() + p.port_count);
    const Coord W = cell.width, H = cell.height;
    const NodeSizes node = NodeSizes::derive(rules);
    auto add = [&](const char* layer, Rect r, const std::string& net = "") { cell.shapes.push_back({layer, r, net}); };
    auto cx = [&](int c) { return row.column_x(c); };
    auto ty = [&](int t) { return row.track_y(t); };
    const Coord cont = node.cont;
    const Coord reach = cont / 2 + rules.nm("Cnt_c");
    const Coord half_tie = row.tie_height / 2;
    const Coord psd_c1 = rules.nm("pSD_c1");
    const Coord side = row.ring_side_width / 2;
    const std::string vss = "VSS", vdd = "VDD";

    // OUTLINE AND WELLS
    add(kBoundary, box(0, 0, W, H));
    add(kTgo, box(-row.tgo_overhang, -row.tgo_overhang, W + row.tgo_overhang, H + row.tgo_overhang));
    add(kNwell, box(-row.nwell_overhang, row.nwell_bottom, W + row.nwell_overhang, H + row.nwell_overhang));
    add(kPsd, box(0, row.pmos_psd_bottom, W, row.pmos_psd_top));
    if (row.digibnd) add(kDigi, box(-row.tgo_overhang, -row.tgo_overhang, W + row.tgo_overhang, H + row.tgo_overhang));

    // SUBSTRATE RING AND NWELL TIE
    const Coord ring_y = ty(row.ring_track);
    add(kActiv, box(-side, -half_tie, W + side, half_tie), vss);
    add(kActiv, box(-side, ring_y - half_tie, W + side, ring_y + half_tie), vss);
    add(kActiv, box(-side, -half_tie, side, ring_y + half_tie), vss);
    add(kActiv, box(W - side, -half_tie, W + side, ring_y + half_tie), vss);
    add(kPsd, box(-row.psd_overhang, -half_tie - psd_c1, W + row.psd_overhang, half_tie + psd_c1));
    add(kPsd, box(-row.psd_overhang, ring_y - half_tie - psd_c1, W + row.psd_overhang, ring_y + half_tie + psd_c1));
    add(kPsd, box(-side - psd_c1, 0, side + psd_c1, ring_y));
    add(kPsd, box(W - side - psd_c1, 0, W + side + psd_c1, ring_y));
    add(kActiv, box(0, H - half_tie, W, H + half_tie), vdd);
    for (int c = 0; c < s.width; ++c) {
        add(kCont, centred(cx(c), 0, cont, cont), vss);
        add(kCont, centred(cx(c), ring_y, cont, cont), vss);
        add(kCont, centred(cx(c), H, cont, cont), vdd);
    }

    // RAILS AND FULL-WIDTH LINES
    std::set<int> line_tracks;
    for (const auto& line : p.lines) {
        line_tracks.insert(line.track);
        const bool rail = line.track == row.vss_track || line.track == row.vdd_track;
        const Coord h = rail ? row.rail_width : node.m1_pad_h;
        add(kMetal1, box(0, ty(line.track) - h / 2, W, ty(line.track) + h - h / 2), p.nets[line.net]);
    }

    // DEVICES
    std::set<std::tuple<Coord, Coord>> sd_contacts;
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const Finger& f = p.fingers[i];
        const FingerPlace& at = s.place[i];
        const bool pmos = f.kind == 'p';
        const Band& band = pmos ? row.pmos : row.nmos;
        const Coord lo = band.low(f.w), hi = band.high(f.w);
        const Coord xl = cx(at.x), xr = cx(at.x + f.span);
        add(kActiv, box(xl - reach, lo, xr + reach, hi));
        if (f.l % 10 != 0) throw Error(p.cell + ": gate length of " + f.device + " must be a multiple of 10 nm");
        const Coord mid = (xl + xr) / 2;
        const Coord gx = cx(at.gate_column), gy = ty(at.gate_track);
        const Rect pad = centred(gx, gy, node.poly_pad, node.poly_pad);
        const Coord endcap = rules.nm("Gat_c");
        Rect strip = pmos ? box(mid - f.l / 2, pad.y0, mid + f.l / 2, hi + endcap) : box(mid - f.l / 2, lo - endcap, mid + f.l / 2, pad.y1);
        const std::string gate = p.nets[f.gate];
        add(kPoly, strip, gate);
        add(kPoly, box(std::min(strip.x0, pad.x0), pad.y0, std::max(strip.x1, pad.x1), pad.y1), gate);
        add(kCont, centred(gx, gy, cont, cont), gate);
        for (int t : f.contact_tracks) {
            sd_contacts.insert({xl, ty(t)});
            sd_contacts.insert({xr, ty(t)});
        }
        if (f.contact_tracks.size() == 1) {
            // A stripe of one contact grows into its own Activ until Metal1 reaches its least area
            const Coord y = ty(f.contact_tracks.front());
            const Coord area = static_cast<Coord>(std::ceil(rules.um("M1_d") * 1e6));
            const Coord grow = (area - node.m1_pad_w * node.m1_pad_h + node.m1_pad_h - 1) / node.m1_pad_h;
            const Coord reach_to = pmos ? y + node.m1_pad_h / 2 + ((grow + 4) / 5 * 5) : y - node.m1_pad_h / 2 - ((grow + 4) / 5 * 5);
            for (const Coord x : {xl, xr})
                add(kMetal1, box(x - node.m1_pad_h / 2, y, x + node.m1_pad_h / 2, reach_to),
                    p.nets[x == xl ? s.left_net(p, static_cast<int>(i)) : s.right_net(p, static_cast<int>(i))]);
        }
    }
    for (auto [x, y] : sd_contacts) add(kCont, centred(x, y, cont, cont));

    // ROUTING GRID
    const auto& m1 = s.grid[0];
    const auto& m2 = s.grid[1];
    const int tracks = p.tracks + 1;
    for (int c = 0; c < s.width; ++c)
        for (int t = 0; t < tracks; ++t) {
            const int k = m1[c][t];
            if (k < 0) continue;
            const std::string& net = p.nets[k];
            if (!line_tracks.count(t)) add(kMetal1, centred(cx(c), ty(t), node.m1_pad_w, node.m1_pad_h), net);
            if (c + 1 < s.width && m1[c + 1][t] == k && !line_tracks.count(t))
                add(kMetal1, box(cx(c), ty(t) - node.m1_pad_h / 2, cx(c + 1), ty(t) + node.m1_pad_h / 2), net);
            if (t + 1 < tracks && m1[c][t + 1] == k)
                add(kMetal1, box(cx(c) - node.m1_pad_h / 2, ty(t), cx(c) + node.m1_pad_h / 2, ty(t + 1)), net);
            if (m2[c][t] == k) add(kVia1, centred(cx(c), ty(t), node.via, node.via), net);
        }
    const Coord via_end = node.via / 2 + rules.nm("Vn_c1");
    for (int c = 0; c < s.width; ++c)
        for (int t = 0; t < tracks;) {
            const int k = m2[c][t];
            if (k < 0) { ++t; continue; }
            int last = t;
            while (last + 1 < tracks && m2[c][last + 1] == k) ++last;
            const Coord run = ty(last) - ty(t);
            const Coord least_length = static_cast<Coord>(std::ceil(rules.um("Mn_d") * 1e6 / static_cast<double>(node.m2_width)));
            Coord end = std::max(via_end, (least_length - run + 1) / 2);
            end = (end + 4) / 5 * 5;
            add(kMetal2, box(cx(c) - node.m2_width / 2, ty(t) - end, cx(c) + node.m2_width / 2, ty(last) + end), p.nets[k]);
            t = last + 1;
        }

    // PINS AND LABELS
    for (const auto& port_name : {vss, vdd, std::string("VBN"), std::string("VBP")}) {
        for (const auto& line : p.lines)
            if (p.nets[line.net] == port_name && line.track != row.ring_track) {
                const bool rail = line.track == row.vss_track || line.track == row.vdd_track;
                const Coord h = rail ? row.rail_width : node.m1_pad_h;
                add(kMetal1Pin, box(0, ty(line.track) - h / 2, W, ty(line.track) + h - h / 2), port_name);
                cell.labels.push_back({kMetal1Text, W / 2, ty(line.track), port_name});
                break;
            }
    }
    for (std::size_t i = 0; i < p.ports.size(); ++i) {
        const auto [c, t] = s.pins[i];
        const std::string& net = p.nets[p.ports[i]];
        add(kMetal1Pin, centred(cx(c), ty(t), node.m1_pad_w, node.m1_pad_h), net);
        cell.labels.push_back({kMetal1Text, cx(c), ty(t), net});
    }
    return cell;
}

// GDSII WRITER

namespace {

class GdsStream {
public:
    explicit GdsStream(std::ostream& out) : out_(out) {}

    void record(std::uint8_t type, std::uint8_t data, const std::vector<std::uint8_t>& payload) {
        const std::size_t length = payload.size() + 4;
        if (length > 0xFFFF) throw Error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        out_.put(static_cast<char>(type));
        out_.put(static_cast<char>(data));
        out_.write(reinterpret_cast<const char*>(payload.data()), static_cast<std::streamsize>(payload.size()));
    }
    void empty(std::uint8_t type) { record(type, 0x00, {}); }
    void int16s(std::uint8_t type, const std::vector<int>& values) {
        std::vector<std::uint8_t> p;
        for (int v : values) {
            const auto u = static_cast<std::uint16_t>(static_cast<std::int16_t>(v));
            p.push_back(static_cast<std::uint8_t>(u >> 8));
            p.push_back(static_cast<std::uint8_t>(u & 0xFF));
        }
        record(type, 0x02, p);
    }
    void int32s(std::uint8_t type, const std::vector<std::int64_t>& values) {
        std::vector<std::uint8_t> p;
        for (auto v64 : values) {
            if (v64 > INT32_MAX || v64 < INT32_MIN) throw Error("GDS coordinate out of range");
            const auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v64));
            for (int shift = 24; shift >= 0; shift -= 8) p.push_back(static_cast<std::uint8_t>((u >> shift) & 0xFF));
        }
        record(type, 0x03, p);
    }
    void reals(std::uint8_t type, const std::vector<double>& values) {
        std::vector<std::uint8_t> p;
        for (double v : values) {
            const auto bytes = real8(v);
            p.insert(p.end(), bytes.begin(), bytes.end());
        }
        record(type, 0x05, p);
    }
    void text(std::uint8_t type, const std::string& value) {
        std::vector<std::uint8_t> p(value.begin(), value.end());
        if (p.size() % 2) p.push_back(0);
        record(type, 0x06, p);
    }

    // GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
    static std::vector<std::uint8_t> real8(double value) {
        std::vector<std::uint8_t> out(8, 0);
        if (value == 0) return out;
        std::uint8_t sign = 0;
        if (value < 0) { sign = 0x80; value = -value; }
        int exponent = 64;
        while (value >= 1.0) { value /= 16.0; ++exponent; }
        while (value < 1.0 / 16.0) { value *= 16.0; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * 72057594037927936.0));  // 2^56
        if (mantissa >= (1ULL << 56)) { mantissa >>= 4; ++exponent; }
        out[0] = static_cast<std::uint8_t>(sign | (exponent & 0x7F));
        for (int i = 1; i < 8; ++i) out[i] = static_cast<std::uint8_t>((mantissa >> (8 * (7 - i))) & 0xFF);
        return out;
    }

private:
    void put16(std::uint16_t v) {
        out_.put(static_cast<char>(v >> 8));
        out_.put(static_cast<char>(v & 0xFF));
    }
    std::ostream& out_;
};

enum : std::uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05, STRNAME = 0x06,
    ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, XY = 0x10, ENDEL = 0x11,
    TEXTTYPE = 0x16, STRING = 0x19,
};

}  // namespace

void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path) {
    // Resolve every layer before anything is written
    std::map<std::string, std::pair<int, int>> numbers;
    for (const auto& shape : cell.shapes) numbers[shape.layer] = layers.get(shape.layer);
    for (const auto& label : cell.labels) numbers[label.layer] = layers.get(label.layer);

    std::ostringstream buffer;
    GdsStream gds(buffer);
    const std::vector<int> stamp = {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};  // fixed, so that rebuilds are equal
    gds.int16s(HEADER, {600});
    gds.int16s(BGNLIB, stamp);
    gds.text(LIBNAME, "dustack");
    gds.reals(UNITS, {1e-3, 1e-9});
    gds.int16s(BGNSTR, stamp);
    gds.text(STRNAME, cell.name);
    for (const auto& shape : cell.shapes) {
        const auto [layer, datatype] = numbers.at(shape.layer);
        const Rect& r = shape.box;
        if (r.width() <= 0 || r.height() <= 0) throw Error(cell.name + ": empty shape on " + shape.layer);
        gds.empty(BOUNDARY);
        gds.int16s(LAYER, {layer});
        gds.int16s(DATATYPE, {datatype});
        gds.int32s(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        gds.empty(ENDEL);
    }
    for (const auto& label : cell.labels) {
        const auto [layer, texttype] = numbers.at(label.layer);
        gds.empty(TEXT);
        gds.int16s(LAYER, {layer});
        gds.int16s(TEXTTYPE, {texttype});
        gds.int32s(XY, {label.x, label.y});
        gds.text(STRING, label.text);
        gds.empty(ENDEL);
    }
    gds.empty(ENDSTR);
    gds.empty(ENDLIB);

    if (std::filesystem::path(path).has_parent_path()) std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    const std::string temporary = path + ".part";
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out) throw Error("cannot write " + path);
        out << buffer.str();
    }
    std::filesystem::rename(temporary, path);
}

// LEF WRITER

namespace {

std::string um(Coord nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", static_cast<double>(nm) / 1000.0);
    std::string s(text);
    while (s.size() > 1 && s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    if (s == "-0") s = "0";
    return s;
}

std::string rect(const Rect& r) { return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;"; }

void write_text(const std::string& path, const std::string& text) {
    if (std::filesystem::path(path).has_parent_path()) std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    const std::string temporary = path + ".part";
    {
        std::ofstream out(temporary);
        if (!out) throw Error("cannot write " + path);
        out << text;
    }
    std::filesystem::rename(temporary, path);
}

}  // namespace

void write_lef(const CellLayout& cell, const RowTemplate& row, const std::string& path) {
    std::ostringstream lef;
    lef << "# Written by dustack-gen from the cell's schematic and the row template\n";
    lef << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    lef << "MACRO " << cell.name << "\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN " << cell.name << " 0 0 ;\n";
    lef << "  SIZE " << um(cell.width) << " BY " << um(cell.height) << " ;\n  SYMMETRY X Y ;\n  SITE " << row.site_name << " ;\n";

    std::set<std::string> port_nets(cell.ports.begin(), cell.ports.end());
    for (const auto& net : cell.ports) {
        const bool power = net == "VDD", ground = net == "VSS", bias = net == "VBN" || net == "VBP";
        lef << "  PIN " << net << "\n";
        const auto direction = cell.directions.find(net);
        lef << "    DIRECTION " << (power || ground ? "INOUT" : direction != cell.directions.end() ? direction->second : "INPUT") << " ;\n";
        lef << "    USE " << (power ? "POWER" : ground ? "GROUND" : bias ? "ANALOG" : "SIGNAL") << " ;\n";
        if (power || ground || bias) lef << "    SHAPE ABUTMENT ;\n";
        lef << "    PORT\n      LAYER Metal1 ;\n";
        for (const auto& shape : cell.shapes)
            if (shape.layer == "Metal1.drawing" && shape.net == net) lef << "        " << rect(shape.box) << "\n";
        lef << "    END\n  END " << net << "\n";
    }
    std::ostringstream obs;
    for (const char* layer : {"Metal1", "Metal2"}) {
        std::vector<std::string> rects;
        for (const auto& shape : cell.shapes) {
            if (shape.layer != std::string(layer) + ".drawing") continue;
            if (std::string(layer) == "Metal1" && port_nets.count(shape.net)) continue;
            rects.push_back(rect(shape.box));
        }
        if (rects.empty()) continue;
        obs << "    LAYER " << layer << " ;\n";
        for (const auto& r : rects) obs << "      " << r << "\n";
    }
    if (!obs.str().empty()) lef << "  OBS\n" << obs.str() << "  END\n";
    lef << "END " << cell.name << "\n\nEND LIBRARY\n";
    write_text(path, lef.str());
}

void write_site_lef(const RowTemplate& row, const std::string& path) {
    std::ostringstream lef;
    lef << "# Written by dustack-gen from the row template\n";
    lef << "VERSION 5.8 ;\n\nSITE " << row.site_name << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(row.site_width)
        << " BY " << um(row.height()) << " ;\nEND " << row.site_name << "\n\nEND LIBRARY\n";
    write_text(path, lef.str());
}

}  // namespace dustack
