#include <array>
#include <cstdio>
#include <fstream>
#include <memory>

#include <gtest/gtest.h>

#include "kit.h"
#include "layout.h"

using namespace dustack;

namespace {

std::string run(const std::string& command) {
    std::array<char, 4096> buffer{};
    std::string out;
    std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
    if (!pipe) return "popen failed";
    while (fgets(buffer.data(), buffer.size(), pipe.get())) out += buffer.data();
    return out;
}

}  // namespace

TEST(Gds, KLayoutReadsBackShapesAndLabels) {
    CellLayout cell;
    cell.name = "probe_cell";
    cell.shapes.push_back({"Metal1.drawing", {0, -500, 1440, 500}, "VSS"});
    cell.shapes.push_back({"Activ.drawing", {-130, 690, 2450, 2690}, ""});
    cell.shapes.push_back({"Via1.drawing", {145, 3265, 335, 3455}, ""});
    cell.labels.push_back({"Metal1.text", 720, 0, "VSS"});
    const LayerMap layers = LayerMap::load(layer_file());
    const auto path = scratch("probe.gds");
    write_gds(cell, layers, path.string());

    const auto script = scratch("read.py");
    std::ofstream(script) << "import klayout.db as db\n"
                             "ly = db.Layout(); ly.read('" << path.string() << "')\n"
                             "print('dbu', ly.dbu)\n"
                             "top = ly.top_cell(); print('top', top.name)\n"
                             "for li in ly.layer_indexes():\n"
                             "    info = ly.get_info(li)\n"
                             "    for s in top.shapes(li).each():\n"
                             "        if s.is_text(): print('text', info.layer, info.datatype, s.text.string, s.text.x, s.text.y)\n"
                             "        else: b = s.bbox(); print('box', info.layer, info.datatype, b.left, b.bottom, b.right, b.top)\n";
    const std::string out = run(std::string(DUSTACK_PYTHON) + " " + script.string() + " 2>&1");
    EXPECT_NE(out.find("dbu 0.001"), std::string::npos) << out;
    EXPECT_NE(out.find("top probe_cell"), std::string::npos) << out;
    EXPECT_NE(out.find("box 8 0 0 -500 1440 500"), std::string::npos) << out;
    EXPECT_NE(out.find("box 1 0 -130 690 2450 2690"), std::string::npos) << out;
    EXPECT_NE(out.find("box 19 0 145 3265 335 3455"), std::string::npos) << out;
    EXPECT_NE(out.find("text 8 25 VSS 720 0"), std::string::npos) << out;
}

TEST(Gds, UnknownLayerWritesNothing) {
    CellLayout cell;
    cell.name = "bad_cell";
    cell.shapes.push_back({"Metal9.drawing", {0, 0, 100, 100}, ""});
    const LayerMap layers = LayerMap::load(layer_file());
    const auto path = scratch("bad.gds");
    EXPECT_THROW(write_gds(cell, layers, path.string()), Error);
    EXPECT_FALSE(std::filesystem::exists(path));
}
