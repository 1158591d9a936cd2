// d_cosim entry points for the Verilated pll_ctrl_cosim wrapper
//
// The shim that ngspice ships with vlnggen shifts an int to reach each port bit, so it
// cannot carry vectors wider than 32 bits. This one reads and writes the two wide
// vectors word by word. d_cosim input i drives cosim_in[i] and output i reports
// cosim_out[i], least significant bit first.

#include <cstdint>
#include <cstdio>
#include <memory>
#include <type_traits>

#include "verilated.h"
#include "Vpll_ctrl_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned kInputBits = 39;
constexpr unsigned kOutputBits = 89;
constexpr unsigned kRefBit = 4;

static_assert(std::is_same<std::decay_t<decltype(Vpll_ctrl_cosim::cosim_in)>, QData>::value,
              "cosim_in width changed");
static_assert(std::is_same<std::decay_t<decltype(Vpll_ctrl_cosim::cosim_out)>, VlWide<3>>::value,
              "cosim_out width changed");

struct Instance {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vpll_ctrl_cosim> top;
  unsigned char previous[kOutputBits] = {};
  bool ref_high = true;
  unsigned ref_edges = 0;
};

// Long loop runs show their progress through the logic, since ngspice prints none with d_cosim
constexpr unsigned kProgressEdges = 10;

bool output_bit(const VlWide<3>& vector, unsigned index) {
  return (vector[index / 32] >> (index % 32)) & 1u;
}

void accept_input(co_info* info, unsigned index, Digital_t* value) {
  auto* instance = static_cast<Instance*>(info->handle);
  if (index >= kInputBits || value->state == UNKNOWN)
    return;

  if (index == kRefBit) {
    const bool high = value->state == ONE;
    if (high && !instance->ref_high && ++instance->ref_edges % kProgressEdges == 0)
      std::fprintf(stderr, "logic: REF edge %u at %.3f ns\n", instance->ref_edges, info->vtime * 1e9);
    instance->ref_high = high;
  }

  // two-state model, unknown inputs keep the last value
  const QData mask = QData{1} << index;
  if (value->state == ONE)
    instance->top->cosim_in |= mask;
  else
    instance->top->cosim_in &= ~mask;
}

void step(co_info* info) {
  auto* instance = static_cast<Instance*>(info->handle);
  instance->top->eval();

  // report changed outputs
  Digital_t value = {ZERO, STRONG};
  for (unsigned index = 0; index < kOutputBits; ++index) {
    const unsigned char bit = output_bit(instance->top->cosim_out, index) ? 1 : 0;
    if (bit != instance->previous[index]) {
      instance->previous[index] = bit;
      value.state = bit ? ONE : ZERO;
      (*info->out_fn)(info, index, &value);
    }
  }
}

void cleanup(co_info* info) {
  auto* instance = static_cast<Instance*>(info->handle);
  if (instance) {
    instance->top->final();
    delete instance;
  }
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info* info) {
  auto* instance = new Instance;
  instance->context = std::make_unique<VerilatedContext>();
  instance->top = std::make_unique<Vpll_ctrl_cosim>(instance->context.get());

  // Start with every input high, so that a low RST_N at time zero arrives as a falling
  // edge. Verilated flops with an asynchronous reset only respond to the edge. REF is
  // clocked twice first, so that the REF domain's synchronised reset also sees one.
  const QData all_high = (QData{1} << kInputBits) - 1;
  for (int i = 0; i < 2; ++i) {
    instance->top->cosim_in = all_high & ~(QData{1} << kRefBit);
    instance->top->eval();
    instance->top->cosim_in = all_high;
    instance->top->eval();
  }

  info->handle = instance;
  info->step = step;
  info->in_fn = accept_input;
  info->cleanup = cleanup;
  info->in_count = kInputBits;
  info->out_count = kOutputBits;
  info->inout_count = 0;

  // Verilator only evaluates on an input change
  info->method = After_input;
}
