// Kit rule values and layer numbers, read at run time.
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>

#include "common.h"

namespace dustack {

class Rules {
public:
    static Rules load(const std::filesystem::path& json_path);
    double um(const std::string& name) const;
    Coord nm(const std::string& name) const { return to_nm(um(name)); }
    bool has(const std::string& name) const { return values_.count(name) != 0; }

private:
    std::map<std::string, double> values_;
    std::string source_;
};

class LayerMap {
public:
    static LayerMap load(const std::filesystem::path& lyp_path);
    std::pair<int, int> get(const std::string& name) const;
    bool has(const std::string& name) const { return layers_.count(name) != 0; }

private:
    std::map<std::string, std::pair<int, int>> layers_;
    std::string source_;
};

}  // namespace dustack
