#include "cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace dustack {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream words(line);
    std::vector<std::string> out;
    for (std::string word; words >> word;) out.push_back(word);
    return out;
}

struct Line {
    int number;
    std::string text;
};

// Join continuation lines and drop comments and blanks
std::vector<Line> logical_lines(std::istream& in, const std::string& source_name) {
    std::vector<Line> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        const auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (raw[first] == '*' || raw[first] == '$') continue;
        if (raw[first] == '+') {
            if (lines.empty())
                throw Error(source_name + ":" + std::to_string(number) + ": continuation line with nothing to continue");
            lines.back().text += " " + raw.substr(first + 1);
            continue;
        }
        lines.push_back({number, raw.substr(first)});
    }
    return lines;
}

const std::map<std::string, double> kScale = {
    {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3}, {"m", 1e-3},
    {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
};

}  // namespace

double parse_spice_number(const std::string& text) {
    if (text.empty()) throw Error("empty number");
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error("not a number: " + text);
    }
    std::string suffix = lower(text.substr(used));
    if (suffix.empty()) return value;
    // Longest known scale that prefixes the suffix, as SPICE reads "meg" before "m"
    for (const char* key : {"meg", "t", "g", "k", "m", "u", "n", "p", "f"}) {
        const std::string k(key);
        if (suffix.rfind(k, 0) == 0) {
            const std::string rest = suffix.substr(k.size());
            if (!rest.empty() && rest != "m" && rest != "f" && rest != "s")
                throw Error("not a number: " + text);
            return value * kScale.at(k);
        }
    }
    throw Error("not a number: " + text);
}

std::vector<Subckt> parse_cdl(std::istream& in, const std::string& source_name) {
    std::vector<Subckt> cells;
    Subckt* open = nullptr;
    for (const Line& line : logical_lines(in, source_name)) {
        const std::string where = source_name + ":" + std::to_string(line.number) + ": ";
        auto words = split(line.text);
        const std::string head = lower(words[0]);
        if (head == ".subckt") {
            if (open) throw Error(where + ".SUBCKT inside subcircuit " + open->name);
            if (words.size() < 2) throw Error(where + ".SUBCKT without a name");
            cells.push_back({words[1], {}, {}});
            open = &cells.back();
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) throw Error(where + "parameters on .SUBCKT are not read");
                open->ports.push_back(words[i]);
            }
            continue;
        }
        if (head == ".ends") {
            if (!open) throw Error(where + ".ENDS without .SUBCKT");
            open = nullptr;
            continue;
        }
        if (head == ".end") break;
        if (head[0] == '.') {
            if (head == ".param" || head == ".global" || head == ".option") throw Error(where + head + " is not supported in a cell schematic");
            throw Error(where + "unknown statement " + words[0]);
        }
        if (!open) throw Error(where + "device outside a subcircuit");
        if (head[0] != 'x' && head[0] != 'm') throw Error(where + "only MOS devices (M or X) are allowed, found " + words[0]);

        Device device;
        device.name = words[0];
        std::vector<std::string> positional;
        std::map<std::string, std::string> params;
        for (std::size_t i = 1; i < words.size(); ++i) {
            const auto eq = words[i].find('=');
            if (eq == std::string::npos) {
                if (!params.empty()) throw Error(where + "node " + words[i] + " after parameters");
                positional.push_back(words[i]);
            } else {
                const std::string key = lower(words[i].substr(0, eq));
                const std::string value = words[i].substr(eq + 1);
                if (key.empty() || value.empty()) throw Error(where + "empty parameter " + words[i]);
                params[key] = value;
            }
        }
        if (positional.size() != 5) throw Error(where + device.name + " needs four nodes and a model");
        device.drain = positional[0];
        device.gate = positional[1];
        device.source = positional[2];
        device.body = positional[3];
        device.model = positional[4];
        if (device.model != "sg13_hv_nmos" && device.model != "sg13_hv_pmos")
            throw Error(where + "model " + device.model + " is not a thick-oxide MOS of the kit");
        try {
            for (const auto& [key, value] : params) {
                if (key == "w") device.w_um = parse_spice_number(value) * 1e6;
                else if (key == "l") device.l_um = parse_spice_number(value) * 1e6;
                else if (key == "m") device.m = static_cast<int>(std::lround(parse_spice_number(value)));
                else if (key == "ng" || key == "nf") device.ng = static_cast<int>(std::lround(parse_spice_number(value)));
                else throw Error("unknown parameter " + key);
            }
        } catch (const Error& e) {
            throw Error(where + device.name + ": " + e.what());
        }
        if (device.w_um <= 0 || device.l_um <= 0) throw Error(where + device.name + " needs w and l");
        if (device.m < 1 || device.ng < 1) throw Error(where + device.name + " has a multiplier below 1");
        open->devices.push_back(device);
    }
    if (open) throw Error(source_name + ": subcircuit " + open->name + " has no .ENDS");
    if (cells.empty()) throw Error(source_name + ": no subcircuit");
    return cells;
}

std::vector<Subckt> read_cdl(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open schematic " + path);
    return parse_cdl(in, path);
}

const Subckt& find_subckt(const std::vector<Subckt>& all, const std::string& name, const std::string& source_name) {
    for (const auto& cell : all)
        if (cell.name == name) return cell;
    throw Error(source_name + ": no subcircuit " + name);
}

}  // namespace dustack
