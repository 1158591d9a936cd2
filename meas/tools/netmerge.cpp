// Writes a netlist with identical parallel transistors merged, for decks without mismatch
#include "../netlist.hpp"
#include "../table.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: netmerge NETLIST > MERGED\n");
        return 2;
    }
    try {
        std::cout << meas::merge_parallel(meas::read_text(argv[1]));
    } catch (const meas::MeasureError& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 1;
    }
    return 0;
}
