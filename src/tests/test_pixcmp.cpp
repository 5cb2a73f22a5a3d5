#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "netcmp.hpp"

namespace {

using pix::CompareOptions;
using pix::Comparison;
using pix::NetlistError;
using pix::Verdict;

const std::string inverter_cdl =
    "* pixcount INV_X1\n"
    ".SUBCKT INV_X1 A Y VDD VSS\n"
    "*.PININFO A:I Y:O VDD:B VSS:B\n"
    "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1\n"
    "MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1\n"
    ".ENDS\n";

const std::string inverter_klayout =
    "* Extracted by KLayout with SG13G2 LVS runset on : 20/12/2026 21:21\n"
    "\n"
    ".SUBCKT INV_X1 VSS VDD Y A\n"
    "M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.72u AS=0.2448p AD=0.2448p PS=2.12u\n"
    "+ PD=2.12u rfmode=0\n"
    "M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.06u AS=0.3604p AD=0.3604p PS=2.8u\n"
    "+ PD=2.8u rfmode=0\n"
    ".ENDS INV_X1\n";

const std::string nand2 =
    ".SUBCKT NAND2_X1 A B Y VDD VSS\n"
    "MN0 Y A n1 VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    "MN1 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    "MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
    "MP1 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
    ".ENDS\n";

// An NMOS between each pair of listed nets, gate and bulk on VSS
std::string ring(const std::vector<std::pair<std::string, std::string>>& links) {
    std::string text = ".SUBCKT RING VSS\n";
    for (std::size_t i = 0; i < links.size(); ++i)
        text += "M" + std::to_string(i) + " " + links[i].first + " VSS " + links[i].second +
                " VSS sg13_lv_nmos w=0.72u l=0.13u\n";
    return text + ".ENDS\n";
}

const std::string six_ring = ring({{"a", "b"}, {"b", "c"}, {"c", "d"}, {"d", "e"}, {"e", "f"}, {"f", "a"}});
const std::string two_triangles = ring({{"a", "b"}, {"b", "c"}, {"c", "a"}, {"d", "e"}, {"e", "f"}, {"f", "d"}});

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("no " + from + " in the netlist");
    return text.replace(at, from.size(), to);
}

Comparison compare(const std::string& a, const std::string& b, const CompareOptions& options = {}) {
    return pix::compare_circuits(pix::parse_netlist(a, "a.cir"), pix::parse_netlist(b, "b.cir"), options);
}

std::string report(const Comparison& result) {
    std::string text;
    for (const std::string& line : result.findings)
        text += line + "\n";
    return text;
}

bool mentions(const Comparison& result, const std::string& fragment) {
    return report(result).find(fragment) != std::string::npos;
}

void expect_input_error(const std::string& text, int line, const std::string& fragment) {
    const std::string prefix = "bad.cir:" + std::to_string(line) + ": ";
    try {
        pix::parse_netlist(text, "bad.cir");
        ADD_FAILURE() << "no error for:\n" << text;
    } catch (const NetlistError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    }
}

// READER
TEST(CmpRead, ProjectCdl) {
    const pix::FlatCircuit circuit = pix::parse_netlist(inverter_cdl, "inv.cdl");
    EXPECT_EQ(circuit.name, "INV_X1");
    EXPECT_EQ(circuit.ports, 4);
    EXPECT_EQ(circuit.nets, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
    ASSERT_EQ(circuit.devices.size(), 2u);
    EXPECT_EQ(circuit.devices[0].w, 0.72e-6);
    EXPECT_EQ(circuit.devices[1].l, 0.13e-6);
    EXPECT_EQ(circuit.nets[circuit.devices[1].source], "VDD");
}

TEST(CmpRead, KlayoutNetlistWithContinuations) {
    const pix::FlatCircuit circuit = pix::parse_netlist(inverter_klayout, "inv.cir");
    EXPECT_EQ(circuit.nets, (std::vector<std::string>{"VSS", "VDD", "Y", "A"}));
    ASSERT_EQ(circuit.devices.size(), 2u);
    EXPECT_EQ(circuit.devices[0].name, "M$1");
    EXPECT_EQ(circuit.devices[1].w, 1.06e-6);
}

TEST(CmpRead, Suffixes) {
    EXPECT_EQ(pix::spice_number("0.13u"), 1.3e-7);
    EXPECT_EQ(pix::spice_number("130n"), 1.3e-7);
    EXPECT_EQ(pix::spice_number("1.3e-7"), 1.3e-7);
    EXPECT_EQ(pix::spice_number("130E-3U"), 1.3e-7);
    EXPECT_EQ(pix::spice_number("2meg"), 2e6);
    EXPECT_EQ(pix::spice_number("2M"), 2e-3);
    EXPECT_EQ(pix::spice_number("3k"), 3e3);
    EXPECT_EQ(pix::spice_number("4G"), 4e9);
    EXPECT_EQ(pix::spice_number("5t"), 5e12);
    EXPECT_EQ(pix::spice_number("6f"), 6e-15);
    EXPECT_EQ(pix::spice_number("0.2448p"), 0.2448e-12);
    for (const char* garbled : {"", "u", "0.13um", "1e", "1.2.3", "abc", "1e99999", "--1", "1e-400"})
        EXPECT_TRUE(std::isnan(pix::spice_number(garbled))) << garbled;
}

TEST(CmpRead, MultiplierScalesWidth) {
    const std::string text = replaced(inverter_cdl, "w=0.72u", "w=0.36u m=2");
    EXPECT_EQ(pix::parse_netlist(text, "inv.cdl").devices[0].w, 0.72e-6);
}

TEST(CmpRead, FlattensInstances) {
    const std::string text = ".subckt buf in out vdd vss\n"
                             "x1 in mid vdd vss inv\n"
                             "x2 mid out vdd vss INV\n"
                             ".ends buf\n"
                             ".SUBCKT INV A Y VDD VSS\n"
                             "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                             "MP0 Y A t VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                             "MP1 t VDD VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                             ".ENDS\n"
                             ".END\n";
    const pix::FlatCircuit circuit = pix::parse_netlist(text, "buf.cir");
    EXPECT_EQ(circuit.name, "buf");
    EXPECT_EQ(circuit.nets, (std::vector<std::string>{"in", "out", "vdd", "vss", "mid", "x1/t", "x2/t"}));
    ASSERT_EQ(circuit.devices.size(), 6u);
    EXPECT_EQ(circuit.devices[4].name, "x2/MP0");
    EXPECT_EQ(circuit.nets[circuit.devices[4].source], "x2/t");
    EXPECT_EQ(circuit.nets[circuit.devices[4].gate], "mid");

    EXPECT_EQ(pix::parse_netlist(text, "buf.cir", "Inv").devices.size(), 3u);
}

TEST(CmpRead, GarbledNetlists) {
    expect_input_error(replaced(inverter_cdl, " sg13_lv_nmos w=0.72u l=0.13u ng=1", ""), 4, "cut short");
    expect_input_error(replaced(inverter_cdl, "VSS sg13_lv_nmos", "sg13_lv_nmos"), 4, "cut short");
    expect_input_error(replaced(inverter_cdl, "sg13_lv_nmos", "sg13_lv_nmos extra"), 4, "field extra");
    expect_input_error(replaced(inverter_cdl, "MN0", "R1 Y A 1k\nMN0"), 4, "R1 is not supported");
    expect_input_error(replaced(inverter_cdl, ".ENDS\n", ""), 2, "has no .ENDS");
    expect_input_error(replaced(inverter_cdl, "w=0.72u", "w=0.72x"), 4, "W=0.72x of MN0 is not a number");
    expect_input_error(replaced(inverter_cdl, "w=0.72u", "w=0"), 4, "greater than zero");
    expect_input_error(replaced(inverter_cdl, "w=0.72u", "m=1"), 4, "has no W");
    expect_input_error(replaced(inverter_cdl, "l=0.13u ng", "ng"), 4, "has no L");
    expect_input_error(replaced(inverter_cdl, "ng=1\nMP0", "ng=\nMP0"), 4, "not KEY=VALUE");
    expect_input_error(replaced(inverter_cdl, "ng=1\nMP0", "W=1u\nMP0"), 4, "gives W twice");
    expect_input_error(replaced(inverter_cdl, "VDD VSS\n", "VDD VSS w=1\n"), 2, "parameter w=1");
    expect_input_error(replaced(inverter_cdl, "VDD VSS\n", "VDD VSS vdd\n"), 2, "listed twice");
    expect_input_error(".include models.lib\n" + inverter_cdl, 1, ".include is not supported");
    expect_input_error(".param width=1u\n" + inverter_cdl, 1, ".param is not supported");
    expect_input_error("MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n" + inverter_cdl, 1, "outside .SUBCKT");
    expect_input_error("+ w=1u\n" + inverter_cdl, 1, "continuation");
    expect_input_error(replaced(inverter_cdl, "MP0", "MN0"), 5, "defined twice");
    expect_input_error(inverter_cdl + inverter_cdl, 8, "defined twice");
    expect_input_error(replaced(inverter_cdl, ".ENDS", ".ENDS NAND2_X1"), 6, "does not close");
    expect_input_error(inverter_cdl + ".END\n.SUBCKT TAP VDD VSS\n.ENDS\n", 8, "after .END");
    expect_input_error("* nothing\n\n", 2, "no .SUBCKT");
    expect_input_error("title line of a deck\n" + inverter_cdl, 1, "not supported");
}

TEST(CmpRead, BrokenHierarchy) {
    const std::string inv = ".SUBCKT INV A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n.ENDS\n";
    expect_input_error(".SUBCKT TOP A Y VDD VSS\nX1 A Y VDD VSS NOR\n.ENDS\n" + inv, 2, "NOR, which is not defined");
    expect_input_error(".SUBCKT TOP A Y VDD VSS\nX1 A Y VDD INV\n.ENDS\n" + inv, 2, "has 3 nets, INV has 4 ports");
    expect_input_error(".SUBCKT TOP A Y VDD VSS\nX1 A Y VDD VSS INV w=1\n.ENDS\n" + inv, 2, "not supported");
    expect_input_error(".SUBCKT P A\nX1 A Q\n.ENDS\n.SUBCKT Q A\nX2 A P\n.ENDS\n", 5,
                       "X2 closes the cycle P -> Q -> P");
    expect_input_error(".SUBCKT P A\nX1 A P\n.ENDS\n", 2, "cycle P -> P");
    expect_input_error(inv + ".SUBCKT TAP VDD VSS\n.ENDS\n", 0, "instantiated by none (INV, TAP)");
    try {
        pix::parse_netlist(inverter_cdl, "inv.cdl", "NAND2_X1");
        ADD_FAILURE() << "no error for a missing top";
    } catch (const NetlistError& error) {
        EXPECT_EQ(std::string(error.what()), "inv.cdl:0: no .SUBCKT NAND2_X1");
    }
}

TEST(CmpRead, MissingFile) {
    EXPECT_THROW(pix::read_netlist("/nonexistent/pixcmp/a.cir"), NetlistError);
}

// COMPARE
TEST(CmpCompare, SwappedSourceAndDrain) {
    const Comparison result = compare(inverter_cdl, replaced(inverter_cdl, "MP0 Y A VDD", "MP0 VDD A Y"));
    EXPECT_EQ(result.verdict, Verdict::match) << report(result);
    EXPECT_EQ(result.nets, 4);
    EXPECT_EQ(result.devices, 2);
}

TEST(CmpCompare, CdlAgainstKlayout) {
    const Comparison result = compare(inverter_cdl, inverter_klayout);
    EXPECT_EQ(result.verdict, Verdict::match) << report(result);
    EXPECT_EQ(result.guesses, 0);
}

TEST(CmpCompare, WidthAtTheTolerance) {
    const std::string past = replaced(inverter_cdl, "w=0.72u", "w=0.72000108u");    // 1.5e-6 off
    const std::string inside = replaced(inverter_cdl, "w=0.72u", "w=0.72000036u");  // 0.5e-6 off
    EXPECT_EQ(compare(inverter_cdl, inside).verdict, Verdict::match);
    EXPECT_EQ(compare(inside, inverter_cdl).verdict, Verdict::match);

    const Comparison forward = compare(inverter_cdl, past);
    EXPECT_EQ(forward.verdict, Verdict::mismatch);
    EXPECT_EQ(report(forward), "device MN0 of A and MN0 of B: W 0.72 against 0.72000108 um (SD Y VSS, G A, B VSS)\n");
    const Comparison backward = compare(past, inverter_cdl);
    EXPECT_EQ(backward.verdict, Verdict::mismatch);
    EXPECT_TRUE(mentions(backward, "W 0.72000108 against 0.72 um")) << report(backward);
}

TEST(CmpCompare, LengthAtTheTolerance) {
    const std::string past = replaced(inverter_cdl, "l=0.13u ng=1\nMP0", "l=0.130000195u ng=1\nMP0");
    const std::string inside = replaced(inverter_cdl, "l=0.13u ng=1\nMP0", "l=0.130000065u ng=1\nMP0");
    EXPECT_EQ(compare(inverter_cdl, inside).verdict, Verdict::match);
    EXPECT_EQ(compare(inside, inverter_cdl).verdict, Verdict::match);
    EXPECT_EQ(compare(inverter_cdl, past).verdict, Verdict::mismatch);
    const Comparison backward = compare(past, inverter_cdl);
    EXPECT_EQ(backward.verdict, Verdict::mismatch);
    EXPECT_TRUE(mentions(backward, "L 0.130000195 against 0.13 um")) << report(backward);
}

TEST(CmpCompare, UserTolerance) {
    CompareOptions loose;
    loose.tolerance = 1e-3;
    const std::string past = replaced(inverter_cdl, "w=0.72u", "w=0.72108u");
    const std::string inside = replaced(inverter_cdl, "w=0.72u", "w=0.72036u");
    EXPECT_EQ(compare(inverter_cdl, inside, loose).verdict, Verdict::match);
    EXPECT_EQ(compare(inverter_cdl, past, loose).verdict, Verdict::mismatch);
    EXPECT_EQ(compare(past, inverter_cdl, loose).verdict, Verdict::mismatch);
    EXPECT_EQ(compare(inverter_cdl, inside).verdict, Verdict::mismatch);

    CompareOptions exact;
    exact.tolerance = 0;
    EXPECT_EQ(compare(inverter_cdl, replaced(inverter_cdl, "w=0.72u", "w=720n"), exact).verdict, Verdict::match);
}

// A value between the two pulls both into one class, so only the check after pairing sees the difference
TEST(CmpCompare, ChainedClassesStillChecked) {
    const std::string base = replaced(inverter_cdl, "w=1.06u", "w=0.72000054u");
    const std::string past = replaced(base, "w=0.72u", "w=0.72000108u");
    for (const auto& [a, b] : {std::make_pair(base, past), std::make_pair(past, base)}) {
        const Comparison result = compare(a, b);
        EXPECT_EQ(result.verdict, Verdict::mismatch);
        EXPECT_TRUE(mentions(result, "device MN0 of A and MN0 of B: W 0.72")) << report(result);
    }
}

TEST(CmpCompare, DeviceOnWrongNet) {
    const std::string wrong = replaced(inverter_cdl, "MP0 Y A VDD", "MP0 Y A VSS");
    for (const auto& [a, b] : {std::make_pair(inverter_cdl, wrong), std::make_pair(wrong, inverter_cdl)}) {
        const Comparison result = compare(a, b);
        EXPECT_EQ(result.verdict, Verdict::mismatch);
        EXPECT_TRUE(mentions(result, "net VDD of A has no counterpart in B")) << report(result);
        EXPECT_TRUE(mentions(result, "net VSS of B has no counterpart in A")) << report(result);
    }
    EXPECT_EQ(report(compare(inverter_cdl, wrong)),
              "net VDD of A has no counterpart in B (sg13_lv_pmos SD x1, sg13_lv_pmos B x1)\n"
              "net VSS of A has no counterpart in B (sg13_lv_nmos SD x1, sg13_lv_nmos B x1)\n"
              "net VDD of B has no counterpart in A (sg13_lv_pmos B x1)\n"
              "net VSS of B has no counterpart in A (sg13_lv_nmos SD x1, sg13_lv_nmos B x1, sg13_lv_pmos SD x1)\n");
}

TEST(CmpCompare, PermutedLinesAndRenamedNets) {
    const std::string permuted = ".SUBCKT nand2_x1 vss vdd y b a\n"
                                 "MP1 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                                 "M7 net$7 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                 "MP0 vdd a y vdd sg13_lv_pmos w=1.06u l=0.13u\n"
                                 "M3 Y A net$7 VSS SG13_LV_NMOS w=0.72u l=0.13u\n"
                                 ".ENDS\n";
    EXPECT_EQ(compare(nand2, permuted).verdict, Verdict::match);
    EXPECT_EQ(compare(permuted, nand2).verdict, Verdict::match);

    const std::string swapped_inputs = replaced(replaced(permuted, "M7 net$7 B", "M7 net$7 A"), "M3 Y A", "M3 Y B");
    EXPECT_EQ(compare(nand2, swapped_inputs).verdict, Verdict::mismatch);
    EXPECT_EQ(compare(swapped_inputs, nand2).verdict, Verdict::mismatch);
}

TEST(CmpCompare, ParallelFingers) {
    const std::string fingers = replaced(inverter_cdl, "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1\n",
                                         "MN0a Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n"
                                         "MN0b VSS A Y VSS sg13_lv_nmos w=0.36u l=0.13u\n");
    EXPECT_EQ(compare(inverter_cdl, fingers).verdict, Verdict::match);
    EXPECT_EQ(compare(fingers, inverter_cdl).verdict, Verdict::match);

    const std::string narrow = replaced(inverter_cdl, "w=0.72u", "w=0.70u");
    const Comparison result = compare(fingers, narrow);
    EXPECT_EQ(result.verdict, Verdict::mismatch);
    EXPECT_TRUE(mentions(result, "device MN0a (2 fingers) of A and MN0 of B: W 0.72 against 0.7 um")) << report(result);
    EXPECT_EQ(compare(narrow, fingers).verdict, Verdict::mismatch);
}

TEST(CmpCompare, FingersWithLengthsApartStaySeparate) {
    const std::string text = ".SUBCKT F A Y VSS\n"
                             "M1 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n"
                             "M2 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.130000065u\n"
                             "M3 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.130000195u\n"
                             "M4 Y A VSS VSS sg13_lv_pmos w=0.36u l=0.13u\n"
                             ".ENDS\n";
    const pix::FlatCircuit merged = pix::merge_parallel(pix::parse_netlist(text, "f.cir"), 1e-6);
    ASSERT_EQ(merged.devices.size(), 3u);
    EXPECT_EQ(merged.devices[0].name, "M1");
    EXPECT_EQ(merged.devices[0].fingers, 2);
    EXPECT_DOUBLE_EQ(merged.devices[0].w, 0.72e-6);
    EXPECT_EQ(merged.devices[1].name, "M3");
    EXPECT_EQ(merged.devices[2].model, "sg13_lv_pmos");

    const std::string reversed = ".SUBCKT F A Y VSS\n"
                                 "M3 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.130000195u\n"
                                 "M2 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.130000065u\n"
                                 "M1 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n"
                                 ".ENDS\n";
    const pix::FlatCircuit again = pix::merge_parallel(pix::parse_netlist(reversed, "f.cir"), 1e-6);
    ASSERT_EQ(again.devices.size(), 2u);
    EXPECT_EQ(again.devices[0].name, "M3");
    EXPECT_EQ(again.devices[0].fingers, 1);
    EXPECT_EQ(again.devices[1].name, "M2");
    EXPECT_EQ(again.devices[1].fingers, 2);
    EXPECT_EQ(again.devices[1].l, 0.13e-6);
}

TEST(CmpCompare, PortsByName) {
    const std::string reordered = replaced(inverter_cdl, "INV_X1 A Y VDD VSS", "INV_X1 vss Y vdd A");
    EXPECT_EQ(compare(inverter_cdl, reordered).verdict, Verdict::match);

    const std::string extra = replaced(inverter_cdl, "INV_X1 A Y VDD VSS", "INV_X1 A Y VDD VSS EN");
    const Comparison forward = compare(extra, inverter_cdl);
    EXPECT_EQ(forward.verdict, Verdict::mismatch);
    EXPECT_EQ(report(forward), "port EN of A has no counterpart in B\n");
    const Comparison backward = compare(inverter_cdl, extra);
    EXPECT_EQ(backward.verdict, Verdict::mismatch);
    EXPECT_EQ(report(backward), "port EN of B has no counterpart in A\n");
}

TEST(CmpCompare, PortsOnly) {
    const std::string tap = "* pixcount TAP\n.SUBCKT TAP VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n";
    const Comparison result = compare(tap, replaced(tap, "VDD VSS\n", "VSS VDD\n"));
    EXPECT_EQ(result.verdict, Verdict::match);
    EXPECT_EQ(result.nets, 2);
    EXPECT_EQ(result.devices, 0);
    EXPECT_EQ(compare(tap, replaced(tap, "VDD VSS\n", "VDD VSS VNW\n")).verdict, Verdict::mismatch);
}

// Nine ports missing on one side, one past the eight listed
TEST(CmpCompare, ReportLimit) {
    const std::string tap = ".SUBCKT TAP VDD VSS\n.ENDS\n";
    const std::string wide = replaced(tap, "VDD VSS", "VDD VSS P1 P2 P3 P4 P5 P6 P7 P8 P9");
    const Comparison result = compare(wide, tap);
    ASSERT_EQ(result.findings.size(), 9u);
    EXPECT_EQ(result.findings[0], "port P1 of A has no counterpart in B");
    EXPECT_EQ(result.findings[7], "port P8 of A has no counterpart in B");
    EXPECT_EQ(result.findings[8], "1 more of A not listed");
    EXPECT_EQ(compare(replaced(wide, " P9", ""), tap).findings.size(), 8u);
}

// Nine NMOS on their own drains, so that nine nets or nine devices differ
std::string fan(const std::string& model, const std::string& width) {
    std::string text = ".SUBCKT FAN G VSS P1 P2 P3 P4 P5 P6 P7 P8 P9\n";
    for (int k = 1; k <= 9; ++k)
        text += "M" + std::to_string(k) + " P" + std::to_string(k) + " G VSS VSS " + model + " w=" + width +
                " l=0.13u\n";
    return text + ".ENDS\n";
}

TEST(CmpCompare, ReportLimitForNetsAndDevices) {
    const Comparison nets = compare(fan("sg13_lv_nmos", "0.72u"), fan("sg13_lv_pmos", "0.72u"));
    const std::string text = report(nets);
    EXPECT_EQ(nets.verdict, Verdict::mismatch);
    EXPECT_NE(text.find("net P7 of A has no counterpart in B"), std::string::npos) << text;
    EXPECT_EQ(text.find("net P8 of A"), std::string::npos) << text;
    EXPECT_NE(text.find("more of A not listed"), std::string::npos) << text;
    EXPECT_NE(text.find("more of B not listed"), std::string::npos) << text;

    const Comparison devices = compare(fan("sg13_lv_nmos", "0.72u"), fan("sg13_lv_nmos", "0.73u"));
    ASSERT_EQ(devices.findings.size(), 9u) << report(devices);
    EXPECT_EQ(devices.findings[0], "device M1 of A and M1 of B: W 0.72 against 0.73 um (SD P1 VSS, G G, B VSS)");
    EXPECT_EQ(devices.findings[8], "1 more parameter differences not listed");

    const std::string eight = replaced(fan("sg13_lv_nmos", "0.73u"), "M9 P9 G VSS VSS sg13_lv_nmos w=0.73u",
                                       "M9 P9 G VSS VSS sg13_lv_nmos w=0.72u");
    EXPECT_EQ(compare(fan("sg13_lv_nmos", "0.72u"), eight).findings.size(), 8u);
}

TEST(CmpCompare, ReportIsRepeatable) {
    const std::string wrong = replaced(nand2, "MN1 n1 B VSS", "MN1 n1 B VDD");
    const std::string first = report(compare(nand2, wrong));
    EXPECT_FALSE(first.empty());
    EXPECT_EQ(report(compare(nand2, wrong)), first);
    EXPECT_LT(first.find("net VDD of A"), first.find("net n1 of A"));
}

TEST(CmpCompare, InvalidOptions) {
    const pix::FlatCircuit circuit = pix::parse_netlist(inverter_cdl, "inv.cdl");
    CompareOptions options;
    options.tolerance = -1e-6;
    EXPECT_THROW(pix::compare_circuits(circuit, circuit, options), std::invalid_argument);
    options.tolerance = 1e-6;
    options.max_guesses = -1;
    EXPECT_THROW(pix::compare_circuits(circuit, circuit, options), std::invalid_argument);
}

// SEARCH
const std::string two_inverters = ".SUBCKT PAIR VDD VSS\n"
                                  "MN0 y0 a0 VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                  "MP0 y0 a0 VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                                  "MN1 y1 a1 VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                  "MP1 y1 a1 VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                                  ".ENDS\n";

TEST(CmpSearch, SymmetricCircuitNeedsAGuess) {
    const std::string renamed = ".SUBCKT PAIR VDD VSS\n"
                                "M1 out_b in_b VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                "M2 out_a in_a VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                                "M3 out_a in_a VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                "M4 out_b in_b VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                                ".ENDS\n";
    const Comparison result = compare(two_inverters, renamed);
    EXPECT_EQ(result.verdict, Verdict::match);
    ASSERT_GT(result.guesses, 0);

    CompareOptions limited;
    limited.max_guesses = result.guesses;
    EXPECT_EQ(compare(two_inverters, renamed, limited).verdict, Verdict::match);
    limited.max_guesses = result.guesses - 1;
    const Comparison short_of_guesses = compare(two_inverters, renamed, limited);
    EXPECT_EQ(short_of_guesses.verdict, Verdict::undecided);
    EXPECT_EQ(short_of_guesses.guesses, result.guesses - 1);
    limited.max_guesses = 0;
    EXPECT_EQ(compare(renamed, two_inverters, limited).verdict, Verdict::undecided);
}

TEST(CmpSearch, SymmetricMismatchInBothOrders) {
    const std::string wider = replaced(two_inverters, "MP1 y1 a1 VDD VDD sg13_lv_pmos w=1.06u",
                                       "MP1 y1 a1 VDD VDD sg13_lv_pmos w=1.07u");
    const Comparison forward = compare(two_inverters, wider);
    EXPECT_EQ(forward.verdict, Verdict::mismatch);
    EXPECT_TRUE(mentions(forward, "W 1.06 against 1.07 um")) << report(forward);
    EXPECT_EQ(forward.findings.size(), 1u) << report(forward);
    const Comparison backward = compare(wider, two_inverters);
    EXPECT_EQ(backward.verdict, Verdict::mismatch);
    EXPECT_TRUE(mentions(backward, "W 1.07 against 1.06 um")) << report(backward);
    EXPECT_EQ(backward.findings.size(), 1u) << report(backward);
}

// Every net and device looks alike to refinement, so only the search tells the two apart
TEST(CmpSearch, RingAgainstTwoTriangles) {
    for (const auto& [a, b] : {std::make_pair(six_ring, two_triangles), std::make_pair(two_triangles, six_ring)}) {
        const Comparison result = compare(a, b);
        EXPECT_EQ(result.verdict, Verdict::mismatch);
        EXPECT_GT(result.guesses, 0);
        EXPECT_TRUE(mentions(result, "no pairing")) << report(result);

        CompareOptions limited;
        limited.max_guesses = 0;
        EXPECT_EQ(compare(a, b, limited).verdict, Verdict::undecided);
    }
    const std::string turned = ring({{"f", "a"}, {"c", "b"}, {"a", "b"}, {"d", "e"}, {"d", "c"}, {"e", "f"}});
    EXPECT_EQ(compare(six_ring, turned).verdict, Verdict::match);
}

}  // namespace
