// Netlist rewriting for mismatch-free decks
#pragma once

#include <string>

namespace meas {

// Merges identical parallel transistors inside each subcircuit into one device with their fins summed.
// Two devices are identical when their subcircuit, nodes, model and every parameter but nfin agree.
// The first instance keeps its place and name; its trailing comment is dropped. Exact only without
// mismatch, because a merged device draws one offset where its instances drew one each.
// The netlist must parse: every line a comment, .subckt, .ends, device, capacitor or instance, each
// with its nodes and name=value parameters, every instance of a subcircuit defined in the file with
// its port count, and every .subckt closed, so that a cut or garbled netlist fails.
std::string merge_parallel(const std::string& netlist);

}  // namespace meas
