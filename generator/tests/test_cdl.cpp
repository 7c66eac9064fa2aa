#include <sstream>

#include <gtest/gtest.h>

#include "cdl.h"

using namespace dustack;

namespace {

std::vector<Subckt> parse(const std::string& text) {
    std::istringstream in(text);
    return parse_cdl(in, "case.cdl");
}

}  // namespace

TEST(Cdl, ReadsDevicesAndContinuations) {
    const auto cells = parse(
        "* a comment\n"
        ".SUBCKT pair A A_N Y Y_N VDD VSS VBN VBP\n"
        "*.PININFO A:I A_N:I\n"
        "XN1 Y_N A S1 VSS sg13_hv_nmos w=2u\n"
        "+ l=0.45u m=4\n"
        "MT S1 VBN VSS VSS sg13_hv_nmos W=2e-6 L=2e-6\n"
        ".ENDS\n");
    ASSERT_EQ(cells.size(), 1u);
    const Subckt& cell = cells[0];
    EXPECT_EQ(cell.name, "pair");
    EXPECT_EQ(cell.ports.size(), 8u);
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].gate, "A");
    EXPECT_DOUBLE_EQ(cell.devices[0].l_um, 0.45);
    EXPECT_EQ(cell.devices[0].m, 4);
    EXPECT_DOUBLE_EQ(cell.devices[1].w_um, 2.0);
    EXPECT_EQ(cell.devices[1].kind(), 'n');
}

TEST(Cdl, Numbers) {
    EXPECT_DOUBLE_EQ(parse_spice_number("0.45u"), 0.45e-6);
    EXPECT_DOUBLE_EQ(parse_spice_number("2MEG"), 2e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("3m"), 3e-3);
    EXPECT_THROW(parse_spice_number("2x"), Error);
    EXPECT_THROW(parse_spice_number("u"), Error);
}

TEST(Cdl, GarbledInputFails) {
    EXPECT_THROW(parse(".SUBCKT a A VSS\nXN1 A A VSS VSS sg13_hv_nmos w=1u l=1u\n"), Error);          // no .ENDS
    EXPECT_THROW(parse(".SUBCKT a A VSS\nXN1 A A VSS sg13_hv_nmos w=1u l=1u\n.ENDS\n"), Error);       // three nodes
    EXPECT_THROW(parse(".SUBCKT a A VSS\nXN1 A A VSS VSS nfet w=1u l=1u\n.ENDS\n"), Error);           // foreign model
    EXPECT_THROW(parse(".SUBCKT a A VSS\nXN1 A A VSS VSS sg13_hv_nmos w=1q l=1u\n.ENDS\n"), Error);   // bad number
    EXPECT_THROW(parse(".SUBCKT a A VSS\nRX A VSS 1k\n.ENDS\n"), Error);                               // not a MOS
    EXPECT_THROW(parse("+ w=1u\n"), Error);                                                          // stray continuation
    EXPECT_THROW(parse(""), Error);                                                                  // nothing
    EXPECT_THROW(parse(".SUBCKT a A VSS\nXN1 A A VSS VSS sg13_hv_nmos l=1u\n.ENDS\n"), Error);       // no width
}
