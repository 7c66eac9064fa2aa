// Reader for the cells' CDL schematics.
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "common.h"

namespace dustack {

struct Device {
    std::string name;
    std::string model;  // sg13_hv_nmos or sg13_hv_pmos
    std::string drain, gate, source, body;
    double w_um = 0, l_um = 0;
    int m = 1;          // parallel copies
    int ng = 1;         // gate fingers of one copy
    char kind() const { return model == "sg13_hv_pmos" ? 'p' : 'n'; }
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

std::vector<Subckt> parse_cdl(std::istream& in, const std::string& source_name);
std::vector<Subckt> read_cdl(const std::string& path);
const Subckt& find_subckt(const std::vector<Subckt>& all, const std::string& name, const std::string& source_name);

// A SPICE number with an optional scale suffix, returned in units of the suffix-free value.
double parse_spice_number(const std::string& text);

}  // namespace dustack
