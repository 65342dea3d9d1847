// d_cosim interface of the sequencer's Verilator model.
//
// ngspice's d_cosim loads this library and calls Cosim_setup once for each analysis that
// starts the sequencer afresh (a first transient, or one after an alter or a reset). Each
// call builds its own Verilator context and model and keeps both until d_cosim calls
// cleanup, so no model ever runs on a context that has been freed.
//
// Port order follows sequencer_cosim.sv: ngspice's first node of a list is the vector's
// most significant bit, so d_cosim's input or output index i is bit (width - 1 - i).

#include <cstdint>
#include <memory>

#include "Vsequencer_cosim.h"
#include "verilated.h"

#include "ngspice/cmtypes.h"  // Digital_t
#include "ngspice/cosim.h"    // struct co_info, Cosim_setup

namespace {

constexpr unsigned kInputs = 5;    // digital_in[4:0]: CLK, RST_N, START, PWR_OK, RL_OK
constexpr unsigned kOutputs = 22;  // digital_out[21:0]: FIRE_PWR ... PASS

struct Sequencer {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vsequencer_cosim> model;  // declared after the context, so freed before it
  unsigned char driven[kOutputs] = {};      // what d_cosim was last told; it starts every output at 0
};

Sequencer *sequencer_of(co_info *info) { return static_cast<Sequencer *>(info->handle); }

// An input change: Verilator is two-state, so an unknown level leaves the bit as it was.
void accept_input(co_info *info, unsigned index, Digital_t *value) {
  if (index >= kInputs || value->state == UNKNOWN) return;
  Vsequencer_cosim &model = *sequencer_of(info)->model;
  const std::uint8_t mask = std::uint8_t(1u << (kInputs - 1 - index));
  if (value->state == ONE)
    model.digital_in |= mask;
  else
    model.digital_in &= std::uint8_t(~mask);
}

// Evaluate after the inputs have changed, and report each output bit that moved.
void step(co_info *info) {
  Sequencer &sequencer = *sequencer_of(info);
  sequencer.model->eval();
  for (unsigned index = 0; index < kOutputs; ++index) {
    const unsigned char bit = (sequencer.model->digital_out >> (kOutputs - 1 - index)) & 1u;
    if (bit == sequencer.driven[index]) continue;
    sequencer.driven[index] = bit;
    Digital_t value = {bit ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
}

void cleanup(co_info *info) {
  Sequencer *sequencer = sequencer_of(info);
  if (!sequencer) return;
  sequencer->model->final();
  delete sequencer;
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  auto *sequencer = new Sequencer;
  sequencer->context = std::make_unique<VerilatedContext>();
  sequencer->model = std::make_unique<Vsequencer_cosim>(sequencer->context.get());
  info->handle = sequencer;
  info->in_count = kInputs;
  info->out_count = kOutputs;
  info->inout_count = 0;
  info->in_fn = accept_input;
  info->step = step;
  info->cleanup = cleanup;
  info->method = After_input;  // a model without delays moves only when an input does
}
