// The logic bench program refuses what it cannot run
#include "check.hpp"

#include <cstdlib>
#include <fstream>
#include <string>

using namespace check;

namespace {

int shell(const std::string& command)
{
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_refusals(const std::string& build)
{
    std::string program = build + "/sistel_logic_bench";
    std::string listed = build + "/logic_listed_check.txt";
    std::ofstream(listed) << "# a comment\ncold_n16/tt  a reason\n";
    std::string garbled = build + "/logic_garbled_check.txt";
    std::ofstream(garbled) << "cold_n16/tt a reason with one space\n";

    expect(shell(program + " benches/logic/params > /dev/null 2>&1") != 0, "logic bench: the listing is required");
    expect(shell(program + " " + build + "/no_such_folder " + listed + " tt > /dev/null 2>&1") != 0,
           "logic bench: a missing parameter file fails");
    expect(shell(program + " benches/logic/params " + build + "/no_such_listing.txt tt > /dev/null 2>&1") != 0,
           "logic bench: a missing listing fails");
    expect(shell(program + " benches/logic/params " + garbled + " tt > /dev/null 2>&1") != 0,
           "logic bench: a listing without two spaces before its reason fails");
    expect(shell(program + " tests/cases " + listed + " tt > /dev/null 2>&1") != 0,
           "logic bench: a folder without the corner's file fails");
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_logic_bench",
                      [](const std::string&, const std::string& build) { test_refusals(build); });
}
