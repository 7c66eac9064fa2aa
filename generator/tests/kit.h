// Paths of the kit and the project for the tests.
#pragma once

#include <cstdlib>
#include <filesystem>
#include <string>
#include <unistd.h>

inline std::filesystem::path kit_dir() {
    const char* root = std::getenv("PDK_ROOT");
    return std::filesystem::path(root ? root : "/nonexistent") / "ihp-sg13g2";
}

inline std::filesystem::path rule_file() { return kit_dir() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"; }
inline std::filesystem::path layer_file() { return kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp"; }
inline std::filesystem::path source_dir() { return DUSTACK_SOURCE_DIR; }

inline std::filesystem::path scratch(const std::string& name) {
    auto dir = std::filesystem::temp_directory_path() / ("dustack-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(dir);
    return dir / name;
}
