// Unit tests of the parallel-device merge
#include "expect.hpp"
#include "../../meas/netlist.hpp"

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
                 "whole number", "fins that are no number fail");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS VSS nmos_lvt\n+ nfin=2\n.ends\n"); }, "continues",
                 "a continued device line fails");
    expect_throw([] { merge_parallel(".subckt a X VSS\nN1 X X VSS\n.ends\n"); }, "four nodes",
                 "a device line cut short fails");
}

}  // namespace

int main()
{
    test_merge();
    test_damaged();
    return report("netlist");
}
