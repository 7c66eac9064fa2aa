#include <fstream>

#include <gtest/gtest.h>

#include "kit.h"
#include "row_template.h"
#include "rules.h"

using namespace dustack;

TEST(Rules, ReadsKitValues) {
    const Rules rules = Rules::load(rule_file());
    EXPECT_DOUBLE_EQ(rules.um("Cnt_a"), 0.16);
    EXPECT_EQ(rules.nm("V1_a"), 190);
    EXPECT_THROW(rules.um("No_such_rule"), Error);
}

TEST(Rules, MissingFileFails) {
    EXPECT_THROW(Rules::load(kit_dir() / "nokit/sg13g2_tech_default.json"), Error);
}

TEST(Rules, GarbledFileFails) {
    EXPECT_THROW(Rules::load(source_dir() / "tests/cases/generator/garbled_rules.json"), Error);
    EXPECT_THROW(Rules::load(source_dir() / "tests/cases/generator/no_rule_table.json"), Error);
}

TEST(LayerMap, ReadsKitLayers) {
    const LayerMap layers = LayerMap::load(layer_file());
    EXPECT_EQ(layers.get("Metal1.drawing"), std::make_pair(8, 0));
    EXPECT_EQ(layers.get("ThickGateOx.drawing"), std::make_pair(44, 0));
    EXPECT_THROW(layers.get("Metal9.drawing"), Error);
}

TEST(LayerMap, MissingAndGarbledFail) {
    EXPECT_THROW(LayerMap::load(kit_dir() / "nokit.lyp"), Error);
    EXPECT_THROW(LayerMap::load(source_dir() / "tests/cases/generator/garbled_layers.lyp"), Error);
}

TEST(Template, ProjectTemplateHoldsTheRules) {
    const Rules rules = Rules::load(rule_file());
    const RowTemplate row = RowTemplate::load(source_dir() / "template/dustack.toml", rules);
    EXPECT_EQ(row.height() % row.track_pitch, 0);
    EXPECT_GT(row.height(), 3780);
    EXPECT_FALSE(row.nmos.contact_tracks.empty());
}

TEST(Template, TooLowNWellFails) {
    const Rules rules = Rules::load(rule_file());
    std::ifstream in(source_dir() / "template/dustack.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto at = text.find("nwell_bottom = ");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, text.find('\n', at) - at, "nwell_bottom = 4.50");
    const auto path = scratch("low_nwell.toml");
    std::ofstream(path) << text;
    EXPECT_THROW(RowTemplate::load(path, rules), Error);
}

TEST(Template, GarbledFails) {
    const Rules rules = Rules::load(rule_file());
    EXPECT_THROW(RowTemplate::load(source_dir() / "tests/cases/generator/garbled_template.toml", rules), Error);
    EXPECT_THROW(RowTemplate::load(scratch("missing.toml"), rules), Error);
}
