#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "cdl.hpp"

namespace {

using pix::CdlError;
using pix::CdlLimits;
using pix::Subckt;

CdlLimits limits() {
    CdlLimits result;
    result.nmos_model = "sg13_lv_nmos";
    result.pmos_model = "sg13_lv_pmos";
    result.gate_length = 0.13;
    return result;
}

const std::string inverter =
    "* pixcount INV_X1\n"
    ".SUBCKT INV_X1 A Y VDD VSS\n"
    "*.PININFO A:I Y:O VDD:B VSS:B\n"
    "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1\n"
    "MP0 Y A VDD VDD sg13_lv_pmos\n"
    "+ w=1.06u l=130n ng=1\n"
    ".ENDS\n";

// Device lines start on line 2
std::string cell(const std::string& body) {
    return ".SUBCKT INV_X1 A Y VDD VSS\n" + body + ".ENDS\n";
}

std::string nmos(const std::string& parameters) {
    return "MN0 Y A VSS VSS sg13_lv_nmos " + parameters + "\n";
}

std::string pmos(const std::string& parameters) {
    return "MP0 Y A VDD VDD sg13_lv_pmos " + parameters + "\n";
}

Subckt parse(const std::string& text) {
    return pix::parse_cdl(text, "cell.cdl", limits());
}

void expect_error(const std::string& text, int line, const std::string& fragment,
                  const CdlLimits& bounds = limits()) {
    const std::string prefix = "cell.cdl:" + std::to_string(line) + ": ";
    try {
        pix::parse_cdl(text, "cell.cdl", bounds);
        ADD_FAILURE() << "no error for:\n" << text;
    } catch (const CdlError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    } catch (const std::exception& error) {
        ADD_FAILURE() << "wrong exception type: " << error.what();
    }
}

double nmos_width(const std::string& parameters) {
    return parse(cell(nmos(parameters))).devices.at(0).w;
}

class TempDir {
public:
    TempDir() {
        std::string pattern = ::testing::TempDir() + "pixcount_cdl_XXXXXX";
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("mkdtemp failed");
        path = pattern;
    }
    ~TempDir() {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }
    std::string write(const std::string& name, const std::string& text) const {
        std::string file = (path / name).string();
        std::ofstream(file, std::ios::binary) << text;
        return file;
    }
    std::filesystem::path path;
};

// ACCEPTED INPUT
TEST(Cdl, InverterExample) {
    Subckt inv = parse(inverter);
    EXPECT_EQ(inv.name, "INV_X1");
    EXPECT_EQ(inv.file, "cell.cdl");

    ASSERT_EQ(inv.ports.size(), 4u);
    EXPECT_EQ(inv.ports[0].name, "A");
    EXPECT_EQ(inv.ports[0].direction, 'I');
    EXPECT_EQ(inv.ports[1].name, "Y");
    EXPECT_EQ(inv.ports[1].direction, 'O');
    EXPECT_EQ(inv.ports[2].name, "VDD");
    EXPECT_EQ(inv.ports[2].direction, 'B');
    EXPECT_EQ(inv.ports[3].name, "VSS");
    EXPECT_EQ(inv.ports[3].direction, 'B');

    ASSERT_EQ(inv.devices.size(), 2u);
    const pix::Mosfet& n = inv.devices[0];
    EXPECT_EQ(n.name, "MN0");
    EXPECT_EQ(n.drain, "Y");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VSS");
    EXPECT_EQ(n.bulk, "VSS");
    EXPECT_EQ(n.model, "sg13_lv_nmos");
    EXPECT_FALSE(n.is_pmos());
    EXPECT_DOUBLE_EQ(n.w, 0.72);
    EXPECT_DOUBLE_EQ(n.l, 0.13);
    EXPECT_EQ(n.ng, 1);
    EXPECT_EQ(n.line, 4);

    const pix::Mosfet& p = inv.devices[1];
    EXPECT_EQ(p.name, "MP0");
    EXPECT_EQ(p.drain, "Y");
    EXPECT_EQ(p.gate, "A");
    EXPECT_EQ(p.source, "VDD");
    EXPECT_EQ(p.bulk, "VDD");
    EXPECT_EQ(p.model, "sg13_lv_pmos");
    EXPECT_TRUE(p.is_pmos());
    EXPECT_DOUBLE_EQ(p.w, 1.06);
    EXPECT_DOUBLE_EQ(p.l, 0.13);
    EXPECT_EQ(p.ng, 1);
    EXPECT_EQ(p.line, 5);
}

TEST(Cdl, KitStyleParameters) {
    Subckt inv = parse(cell(nmos("w=740.00n l=130.00n ng=2 m=1") + pmos("w=740.00n l=130.00n ng=1 m=1")));
    ASSERT_EQ(inv.devices.size(), 2u);
    EXPECT_DOUBLE_EQ(inv.devices[0].w, 0.74);
    EXPECT_DOUBLE_EQ(inv.devices[0].l, 0.13);
    EXPECT_EQ(inv.devices[0].ng, 2);
    EXPECT_DOUBLE_EQ(inv.devices[0].finger_width(), 0.37);
    EXPECT_DOUBLE_EQ(inv.devices[1].w, 0.74);
    EXPECT_EQ(inv.devices[1].ng, 1);
}

TEST(Cdl, ContinuationLines) {
    Subckt inv = parse(
        ".SUBCKT INV_X1 A\n"
        "+ Y VDD\n"
        "+ VSS\n"
        "MN0 Y A\n"
        "+ VSS VSS sg13_lv_nmos\n"
        "* comment between the parts\n"
        "\n"
        "+ w=0.5u\n"
        "+ l=0.13u ng=1\n"
        ".ENDS\n");
    ASSERT_EQ(inv.ports.size(), 4u);
    EXPECT_EQ(inv.ports[3].name, "VSS");
    ASSERT_EQ(inv.devices.size(), 1u);
    EXPECT_EQ(inv.devices[0].source, "VSS");
    EXPECT_DOUBLE_EQ(inv.devices[0].w, 0.5);
    EXPECT_EQ(inv.devices[0].line, 4);
}

TEST(Cdl, KeywordsAnyCase) {
    Subckt inv = parse(
        ".subckt INV_X1 A Y VDD VSS\n"
        "*.pininfo A:I Y:O\n"
        "mn0 Y A VSS VSS sg13_lv_nmos W=0.72U L=130N NG=1 M=1\n"
        ".Ends\n");
    EXPECT_EQ(inv.ports[0].direction, 'I');
    EXPECT_EQ(inv.ports[1].direction, 'O');
    ASSERT_EQ(inv.devices.size(), 1u);
    EXPECT_EQ(inv.devices[0].name, "mn0");
    EXPECT_DOUBLE_EQ(inv.devices[0].w, 0.72);
    EXPECT_DOUBLE_EQ(inv.devices[0].l, 0.13);
}

TEST(Cdl, ScaleSuffixes) {
    EXPECT_DOUBLE_EQ(nmos_width("w=0.72e-6 l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=7.2E-7 l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=0.00072m l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=720n l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=720000p l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=720000000F l=0.13u"), 0.72);
    EXPECT_DOUBLE_EQ(nmos_width("w=.5u l=0.13u"), 0.5);
    EXPECT_DOUBLE_EQ(nmos_width("w=+5e-1u l=0.13u"), 0.5);
    EXPECT_DOUBLE_EQ(nmos_width("w=0.5e+0u l=0.13u"), 0.5);
}

TEST(Cdl, DefaultsAndOptionalParts) {
    Subckt inv = parse(
        "\n"
        ".SUBCKT INV_X1 A Y VDD VSS\r\n"
        "   \t\n"
        "MN0 Y A VSS VSS sg13_lv_nmos l=0.13u w=0.6u $ trailing comment\r\n"
        "MN1 net$1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
        "$ a line that is only a comment\n"
        ".ENDS INV_X1\n");
    for (const auto& port : inv.ports)
        EXPECT_EQ(port.direction, 'B') << port.name;
    ASSERT_EQ(inv.devices.size(), 2u);
    EXPECT_EQ(inv.devices[0].ng, 1);
    EXPECT_DOUBLE_EQ(inv.devices[0].w, 0.6);
    EXPECT_EQ(inv.devices[0].line, 4);
    EXPECT_EQ(inv.devices[1].drain, "net$1");
}

TEST(Cdl, NoDevices) {
    Subckt tap = parse(".SUBCKT TAP VDD VSS\n.ENDS\n");
    EXPECT_EQ(tap.name, "TAP");
    EXPECT_EQ(tap.ports.size(), 2u);
    EXPECT_TRUE(tap.devices.empty());
}

TEST(Cdl, IsPmosByModel) {
    pix::Mosfet device;
    device.model = "sg13_lv_pmos";
    EXPECT_TRUE(device.is_pmos());
    device.model = "sg13_lv_nmos";
    EXPECT_FALSE(device.is_pmos());
    device.model = "";
    EXPECT_FALSE(device.is_pmos());
}

TEST(Cdl, ReadsFile) {
    TempDir dir;
    std::string path = dir.write("INV_X1.cdl", inverter);
    Subckt inv = pix::read_cdl(path, limits());
    EXPECT_EQ(inv.file, path);
    EXPECT_EQ(inv.devices.size(), 2u);
}

TEST(Cdl, ReadErrorNamesFile) {
    TempDir dir;
    std::string path = dir.write("bad.cdl", cell(nmos("w=0.72u l=0.14u")));
    try {
        pix::read_cdl(path, limits());
        ADD_FAILURE() << "no error";
    } catch (const CdlError& error) {
        EXPECT_EQ(std::string(error.what()).rfind(path + ":2: ", 0), 0u) << error.what();
    }
}

// FILE ERRORS
TEST(Cdl, MissingFile) {
    TempDir dir;
    std::string path = (dir.path / "absent.cdl").string();
    try {
        pix::read_cdl(path, limits());
        ADD_FAILURE() << "no error";
    } catch (const CdlError& error) {
        EXPECT_EQ(std::string(error.what()).rfind(path + ":0: ", 0), 0u) << error.what();
    }
}

TEST(Cdl, DirectoryIsNotAFile) {
    TempDir dir;
    EXPECT_THROW(pix::read_cdl(dir.path.string(), limits()), CdlError);
}

TEST(Cdl, EmptyText) {
    expect_error("", 0, "no .SUBCKT");
    expect_error("* only a comment\n\n", 2, "no .SUBCKT");
}

// STRUCTURE ERRORS
TEST(Cdl, StatementOutsideSubckt) {
    expect_error(nmos("w=0.5u l=0.13u") + cell(""), 1, "outside");
    expect_error(cell("") + pmos("w=0.5u l=0.13u"), 3, "outside");
    expect_error("*.PININFO A:I\n" + cell(""), 1, "outside");
    expect_error(".ENDS\n" + cell(""), 1, ".ENDS without .SUBCKT");
    expect_error(cell("") + ".ENDS\n", 3, ".ENDS without .SUBCKT");
}

TEST(Cdl, SecondSubckt) {
    expect_error(cell("") + ".SUBCKT TAP VDD VSS\n.ENDS\n", 3, "second .SUBCKT");
    expect_error(".SUBCKT INV_X1 A Y\n.SUBCKT TAP VDD VSS\n.ENDS\n", 2, "second .SUBCKT");
}

TEST(Cdl, MissingEnds) {
    expect_error("* header\n.SUBCKT INV_X1 A Y VDD VSS\n" + nmos("w=0.5u l=0.13u"), 2, "no .ENDS");
}

TEST(Cdl, EndsNamesOtherCell) {
    expect_error(".SUBCKT INV_X1 A Y\n.ENDS TAP\n", 2, "does not close");
    expect_error(".SUBCKT INV_X1 A Y\n.ENDS INV_X1 more\n", 2, "extra fields");
}

TEST(Cdl, OrphanContinuation) {
    expect_error("+ w=0.5u\n" + cell(""), 1, "continuation");
    expect_error("* comment\n\n+ A Y\n" + cell(""), 3, "continuation");
}

TEST(Cdl, UnsupportedStatement) {
    expect_error(cell(".param wn=0.5u\n"), 2, ".param");
    expect_error(cell("") + ".END\n", 3, ".END");
    expect_error(cell("1 Y A\n"), 2, "cannot parse");
}

TEST(Cdl, SubcktGarbled) {
    expect_error(".SUBCKT\n.ENDS\n", 1, "no name");
    expect_error(".SUBCKT INV_X1 A Y A\n.ENDS\n", 1, "twice");
    expect_error(".SUBCKT INV_X1 A Y wn=0.5u\n.ENDS\n", 1, "wn=0.5u");
}

// DEVICE ERRORS
TEST(Cdl, UnknownModel) {
    expect_error(cell("MN0 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.13u\n"), 2, "sg13_hv_nmos");
    expect_error(cell(nmos("w=0.5u l=0.13u") + "MN1 Y A VSS VSS nokit_nmos w=0.5u l=0.13u\n"), 3, "nokit_nmos");
    expect_error(cell("MN0 Y A VSS VSS SG13_LV_NMOS w=0.5u l=0.13u\n"), 2, "unknown model");
}

TEST(Cdl, NonMosDevice) {
    expect_error(cell("R1 Y A 1k\n"), 2, "not a MOSFET");
    expect_error(cell("C1 Y VSS 1f\n"), 2, "not a MOSFET");
    expect_error(cell("X1 Y A VDD VSS INV_X1\n"), 2, "not a MOSFET");
}

TEST(Cdl, TooFewFields) {
    expect_error(cell("MN0 Y A VSS sg13_lv_nmos w=0.5u l=0.13u\n"), 2, "needs drain");
    expect_error(cell("MN0\n"), 2, "needs drain");
}

TEST(Cdl, ExtraField) {
    expect_error(cell("MN0 Y A VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"), 2, "unexpected field");
    expect_error(cell(nmos("w=0.5u l=0.13u stray")), 2, "stray");
}

TEST(Cdl, UnknownParameter) {
    expect_error(cell(nmos("w=0.5u l=0.13u as=0.1p")), 2, "unknown parameter as");
    expect_error(cell(nmos("w=0.5u l=0.13u =1")), 2, "unknown parameter");
}

TEST(Cdl, ParameterGivenTwice) {
    expect_error(cell(nmos("w=0.5u l=0.13u W=0.6u")), 2, "twice");
}

TEST(Cdl, ParameterWithoutValue) {
    expect_error(cell(nmos("w= l=0.13u")), 2, "no value");
}

TEST(Cdl, MissingWidthOrLength) {
    expect_error(cell(nmos("l=0.13u ng=1")), 2, "no w");
    expect_error(cell(nmos("w=0.5u ng=1")), 2, "no l");
}

TEST(Cdl, ValueNotNumber) {
    // k, meg, g and t are scales above a metre, which no length may take
    for (const std::string value : {"abc", "0.5um", "1meg", "1k", "1g", "1t", "1e", "1e-", ".", "u", "0.5uu", "--1u",
                                    "0x1p-1", "nan", "inf", "1e99999", "1e4000", "1,5u"}) {
        SCOPED_TRACE(value);
        expect_error(cell(nmos("w=" + value + " l=0.13u")), 2, "not a number");
    }
    expect_error(cell(nmos("w=0.5u l=abc")), 2, "l=abc");
}

TEST(Cdl, NumberNotPositive) {
    expect_error(cell(nmos("w=0 l=0.13u")), 2, "greater than zero");
    expect_error(cell(nmos("w=-0.5u l=0.13u")), 2, "greater than zero");
    expect_error(cell(nmos("w=0.5u l=0n")), 2, "greater than zero");
    expect_error(cell(nmos("w=1e-4000 l=0.13u")), 2, "w=1e-4000");
}

TEST(Cdl, FingerCountNotPositiveInteger) {
    for (const std::string value : {"0", "-1", "1.5", "2.0", "two", "1u", "99999999999", "+2"}) {
        SCOPED_TRACE(value);
        expect_error(cell(nmos("w=0.5u l=0.13u ng=" + value)), 2, "positive integer");
    }
}

TEST(Cdl, MultiplierOtherThanOne) {
    expect_error(cell(nmos("w=0.5u l=0.13u m=2")), 2, "use ng");
    expect_error(cell(nmos("w=0.5u l=0.13u m=0")), 2, "positive integer");
    expect_error(cell(nmos("w=0.5u l=0.13u m=1.0")), 2, "positive integer");
    EXPECT_NO_THROW(parse(cell(nmos("w=0.5u l=0.13u m=1"))));
}

TEST(Cdl, DuplicateDevice) {
    expect_error(cell(nmos("w=0.5u l=0.13u") + nmos("w=0.4u l=0.13u")), 3, "defined twice");
    expect_error(cell(nmos("w=0.5u l=0.13u") + "mn0 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n"), 3,
                 "defined twice");
}

// A net written as y in one place and Y in another, or a port Y met again as y, is one net to SPICE
TEST(Cdl, NetsDifferingOnlyInCase) {
    expect_error(cell("MN0 y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"), 2, "nets Y and y differ only in case");
    expect_error(cell("MN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y A N1 VSS sg13_lv_nmos w=0.5u l=0.13u\n"), 3,
                 "nets n1 and N1 differ only in case");
    EXPECT_EQ(parse(cell("MN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u\n"))
                  .devices.size(),
              2u);
}

TEST(Cdl, ErrorOnContinuationReportsFirstLine) {
    expect_error(cell("MN0 Y A VSS VSS sg13_lv_nmos\n+ w=0.5u\n+ l=0.14u\n"), 2, "l=0.14");
}

// PININFO ERRORS
TEST(Cdl, PininfoNotAPort) {
    expect_error(cell("*.PININFO A:I Z:O\n"), 2, "Z is not a port");
    expect_error(cell("*.PININFO a:I\n"), 2, "a is not a port");
}

TEST(Cdl, PininfoDirection) {
    for (const std::string pin : {"A:X", "A:", "A:IO", "A:i"}) {
        SCOPED_TRACE(pin);
        expect_error(cell("*.PININFO " + pin + "\n"), 2, "not I, O or B");
    }
}

TEST(Cdl, PininfoGarbled) {
    expect_error(cell("*.PININFO A\n"), 2, "NAME:DIRECTION");
    expect_error(cell("*.PININFO :I\n"), 2, "NAME:DIRECTION");
    expect_error(cell("*.PININFO\n"), 2, "no pins");
    expect_error(cell("*.PININFO A:I A:O\n"), 2, "twice");
    expect_error(cell("*.PININFO A:I\n*.PININFO A:I\n"), 3, "twice");
}

// WIDE DEVICES AND GATE LENGTH
// The placer folds a device wider than its row's finger limit, so the reader takes any width.
TEST(Cdl, WideDevicesRead) {
    EXPECT_DOUBLE_EQ(parse(cell(nmos("w=0.721u l=0.13u ng=1"))).devices[0].w, 0.721);
    EXPECT_EQ(parse(cell(pmos("w=2.13u l=0.13u ng=2"))).devices[0].ng, 2);
}

TEST(Cdl, GateLength) {
    EXPECT_NO_THROW(parse(cell(nmos("w=0.5u l=0.13u"))));
    EXPECT_NO_THROW(parse(cell(nmos("w=0.5u L=130n"))));
    EXPECT_NO_THROW(parse(cell(nmos("w=0.5u l=1.3e-7"))));
    expect_error(cell(nmos("w=0.5u l=0.14u")), 2, "only 0.13");
    expect_error(cell(nmos("w=0.5u l=0.131u")), 2, "only 0.13");
    expect_error(cell(nmos("w=0.5u l=0.129u")), 2, "only 0.13");
    expect_error(cell(pmos("w=0.5u l=0.14u")), 2, "only 0.13");
}

// LIMITS
TEST(Cdl, LimitsGarbled) {
    const std::string text = cell(nmos("w=0.5u l=0.13u"));

    CdlLimits bounds = limits();
    bounds.pmos_model = "";
    expect_error(text, 0, "model names", bounds);

    bounds = limits();
    bounds.pmos_model = bounds.nmos_model;
    expect_error(text, 0, "model names", bounds);

    bounds = limits();
    bounds.pmos_model = "nokit_p";
    expect_error(text, 0, "does not end in pmos", bounds);

    bounds = limits();
    bounds.nmos_model = "nokit_pmos";
    expect_error(text, 0, "ends in pmos", bounds);

    bounds = limits();
    bounds.gate_length = 0;
    expect_error(text, 0, "gate length", bounds);

    bounds = limits();
    bounds.gate_length = 0.0004;
    expect_error(text, 0, "gate length", bounds);
}

// GATE NETS
std::string gate_error(const std::string& text) {
    try {
        pix::check_gates_driven(parse(text));
    } catch (const CdlError& error) {
        return error.what();
    }
    return "no error";
}

// A gate net counts as driven where it is a port or the source or drain of any device, the gate's own included
TEST(Cdl, GateOnPortOrTerminalIsDriven) {
    EXPECT_EQ(gate_error(inverter), "no error");
    const std::string buffer = ".SUBCKT BUF_X1 A Y VDD VSS\n"
                               "MN0 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                               "MP0 n A VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n"
                               "MN1 Y n VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                               "MP1 Y n VDD VDD sg13_lv_pmos w=1.06u l=0.13u\n"
                               ".ENDS\n";
    EXPECT_EQ(gate_error(buffer), "no error");
    EXPECT_EQ(gate_error(cell("MN0 Y A s VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y s VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")),
              "no error");
    EXPECT_EQ(gate_error(cell("MN0 d d VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")), "no error");
}

TEST(Cdl, FloatingGateNamesLineDeviceAndNet) {
    EXPECT_EQ(gate_error(cell(nmos("w=0.5u l=0.13u") + "MN1 Y G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")),
              "cell.cdl:3: MN1 has its gate on net G, which is no port and no source or drain of any device");

    // A gate net seen only at gates and bulks is not driven
    EXPECT_EQ(gate_error(cell("MN0 Y G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y G VSS G sg13_lv_nmos w=0.5u l=0.13u\n")),
              "cell.cdl:2: MN0 has its gate on net G, which is no port and no source or drain of any device");

    // The first of two in file order is named, either way round
    EXPECT_NE(gate_error(cell("MN0 Y G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y H VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"))
                  .find("cell.cdl:2: MN0 has its gate on net G,"),
              std::string::npos);
    EXPECT_NE(gate_error(cell("MN0 Y H VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nMN1 Y G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"))
                  .find("cell.cdl:2: MN0 has its gate on net H,"),
              std::string::npos);
}

}  // namespace
