#include "rules.h"

#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace dustack {

namespace {

std::string read_file(const std::filesystem::path& path, const char* what) {
    std::ifstream in(path);
    if (!in) throw Error(std::string("cannot open the kit's ") + what + " " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

Rules Rules::load(const std::filesystem::path& json_path) {
    Rules rules;
    rules.source_ = json_path.string();
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(read_file(json_path, "rule file"));
    } catch (const nlohmann::json::exception& e) {
        throw Error("garbled rule file " + json_path.string() + ": " + e.what());
    }
    if (!doc.is_object() || !doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        throw Error("rule file " + json_path.string() + " has no drc_rules table");
    for (const auto& [name, value] : doc["drc_rules"].items())
        if (value.is_number()) rules.values_[name] = value.get<double>();
    if (rules.values_.empty()) throw Error("rule file " + json_path.string() + " holds no numeric rule");
    return rules;
}

double Rules::um(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw Error("rule " + name + " is missing from " + source_);
    return it->second;
}

LayerMap LayerMap::load(const std::filesystem::path& lyp_path) {
    LayerMap map;
    map.source_ = lyp_path.string();
    const std::string text = read_file(lyp_path, "layer properties");

    // Each <properties> block names a layer and gives its source as LAYER/DATATYPE
    auto tag = [](const std::string& body, const std::string& name) -> std::string {
        const std::string open = "<" + name + ">", close = "</" + name + ">";
        auto a = body.find(open);
        if (a == std::string::npos) return {};
        a += open.size();
        auto b = body.find(close, a);
        if (b == std::string::npos) return {};
        return body.substr(a, b - a);
    };
    static const std::regex source_form(R"(\s*(\d+)/(\d+)(@\d+)?\s*)");
    std::size_t pos = 0;
    while ((pos = text.find("<properties>", pos)) != std::string::npos) {
        auto end = text.find("</properties>", pos);
        if (end == std::string::npos) throw Error("garbled layer properties " + lyp_path.string() + ": unclosed block");
        const std::string body = text.substr(pos, end - pos);
        pos = end;
        const std::string name = tag(body, "name");
        const std::string source = tag(body, "source");
        std::smatch parts;
        if (name.empty() || !std::regex_match(source, parts, source_form)) continue;
        map.layers_[name] = {std::stoi(parts[1]), std::stoi(parts[2])};
    }
    if (map.layers_.empty()) throw Error("garbled layer properties " + lyp_path.string() + ": no layer found");
    return map;
}

std::pair<int, int> LayerMap::get(const std::string& name) const {
    auto it = layers_.find(name);
    if (it == layers_.end()) throw Error("layer " + name + " is missing from " + source_);
    return it->second;
}

}  // namespace dustack
