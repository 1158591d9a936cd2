// Unit tests of the parallel-device merge
#include "expect.hpp"
#include "../../meas/netlist.hpp"

#include <cstdio>
#include <string>

using namespace meas;
using namespace expect_counts;

namespace {

void test_merge()
{
    std::string netlist =
        "* two stacks and a lone device\n"
        ".subckt stage A Y VDD VSS\n"
        "N1 Y A S VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ upper half\n"
        "N2 S A VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ lower half\n"
        "N3 Y A S VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as N1\n"
        "N4 S A VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)}\n"
        "N5 Y A VDD VDD pmos_lvt l=20n nfin=3\n"
        "N6 Y A VDD VDD pmos_lvt l=20n nfin=3 extra=1\n"
        ".ends stage\n"
        "N7 OUT IN 0 0 nmos_lvt l=20n nfin=2\n"
        "N8 OUT IN 0 0 nmos_lvt l=20n nfin=2\n";
    std::string merged = merge_parallel(netlist);
    std::string want =
        "* two stacks and a lone device\n"
        ".subckt stage A Y VDD VSS\n"
        "N1 Y A S VSS nmos_lvt l=20n nfin=12 delvtrand={agauss(0,mis,1)}\n"
        "N2 S A VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)}\n"
        "N5 Y A VDD VDD pmos_lvt l=20n nfin=3\n"
        "N6 Y A VDD VDD pmos_lvt l=20n nfin=3 extra=1\n"
        ".ends stage\n"
        "N7 OUT IN 0 0 nmos_lvt l=20n nfin=2\n"
        "N8 OUT IN 0 0 nmos_lvt l=20n nfin=2\n";
    expect(merged == want, "parallel devices merged with their fins summed, others kept, top level untouched");
    if (merged != want)
        std::printf("%s", merged.c_str());

    std::string swapped =
        ".subckt pair A B VSS\n"
        "N1 A B VSS VSS nmos_lvt nfin=2\n"
        "N2 B A VSS VSS nmos_lvt nfin=5\n"
        ".ends\n";
    expect(merge_parallel(swapped) == swapped, "devices with swapped nodes stay apart");
}

void test_damaged()
{
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt l=20n\n.ends\n"); }, "no nfin",
                 "a device without fins fails");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=two\n.ends\n"); },
                 "'nfin=two' stands where", "fins that are no number fail");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=2.5\n.ends\n"); },
                 "whole number", "fins that are not whole fail");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt\n+ nfin=2\n.ends\n"); }, "continues",
                 "a continued device line fails");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS\n.ends\n"); }, "four nodes",
                 "a device line cut short fails");

    // a cell as the sign-off netlist writes it, then damaged in each way
    const std::string cell =
        "* retimer\n"
        ".subckt retimer VDD VSS CK D Q mis=0 cw=0.15f\n"
        "Na1 X D VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ input\n"
        "Na2 X D VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)}\n"
        "Cw1 X VSS {cw*cap_scale}\n"
        ".ends retimer\n"
        ".subckt pair VDD VSS A B\n"
        "Xone VDD VSS A A B retimer mis={mis}\n"
        "Xtwo VDD VSS B\n"
        "+ B A retimer\n"
        ".ends\n";
    std::string merged = merge_parallel(cell);
    expect(merged.find("Na1 X D VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)}\n") != std::string::npos &&
               merged.find("Na2") == std::string::npos && merged.find("+ B A retimer\n") != std::string::npos,
           "a sound cell merges, its instances and continuations kept");
    auto damaged = [&](const std::string& from, const std::string& to) {
        std::string text = cell;
        auto at = text.find(from);
        if (at == std::string::npos)
            return std::string("not found: ") + from;
        return text.replace(at, from.size(), to);
    };
    expect_throw([&] { merge_parallel(damaged("{cw*cap_scale}\n", "{cw*cap_sc\n")); }, "a capacitor needs",
                 "a capacitor cut inside its value fails");
    expect_throw([&] { merge_parallel(damaged("{cw*cap_scale}", "wide")); }, "a capacitor needs",
                 "a capacitor with a word for its value fails");
    expect_throw([&] { merge_parallel(damaged("l=20n nfin=2 delvtrand={agauss(0,mis,1)}\n", "l=twenty nfin=2\n")); },
                 "'l=twenty' stands where", "a device with a word for its length fails");
    expect_throw([&] { merge_parallel(damaged("Na2 X D VSS VSS", "Na2 X D VSS")); }, "four nodes and a model",
                 "a device with a node missing fails");
    expect_throw([&] { merge_parallel(damaged("Xone VDD VSS A A B", "Xone VDD VSS A B")); }, "4 nodes for the 5 ports",
                 "an instance with a node missing fails");
    expect_throw([&] { merge_parallel(damaged("Xone VDD VSS A A B retimer mis={mis}", "Xone VDD VSS A A B retimer mis")); },
                 "'mis' follows the subcircuit retimer", "an instance cut inside its parameter fails");
    expect_throw([&] { merge_parallel(damaged("retimer mis={mis}", "retimer mis=")); }, "'mis=' stands where",
                 "an instance cut after its parameter's name fails");
    expect_throw([&] { merge_parallel(cell.substr(0, cell.find(".ends retimer"))); }, "has no .ends",
                 "a netlist cut after a device line (its tail missing) fails");
    expect_throw([&] { merge_parallel(damaged(".ends retimer\n", "")); }, ".subckt inside .subckt retimer",
                 "a .subckt without its .ends fails");
    expect_throw([&] { merge_parallel(damaged(".ends retimer", ".ends pair")); }, "does not close",
                 "an .ends of another name fails");
    expect_throw([&] { merge_parallel(damaged("Cw1 X VSS", "Rw1 X VSS")); }, "is no comment",
                 "a line of an unknown kind fails");
    expect_throw([&] { merge_parallel(damaged("* retimer\n", "+ retimer\n")); }, "continues no line",
                 "a continuation with nothing to continue fails");
}

// the program: a sound file merges, and an empty one or one cut without its last line end fails
void test_command(const std::string& folder)
{
    std::string path = folder + "/netlist_case.spice";
    auto write = [&](const std::string& text) {
        FILE* file = std::fopen(path.c_str(), "w");
        std::fputs(text.c_str(), file);
        std::fclose(file);
    };
    std::string run = folder + "/netmerge " + path + " 2>/dev/null";
    write(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=2\nN2 X X VSS VSS nmos_lvt nfin=3\n.ends\n");
    expect(command_output(run) == ".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=5\n.ends\n",
           "command: a sound netlist merges");
    write("");
    expect(command_output(run) == "failed", "command: an empty netlist fails");
    write(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=2\n.ends");
    expect(command_output(run) == "failed", "command: a netlist without its last line end fails");
    write(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt nfin=2\n");
    expect(command_output(run) == "failed", "command: a netlist without its tail fails");
    std::remove(path.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    test_merge();
    test_damaged();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the netmerge command is given");
    return report("netlist");
}
