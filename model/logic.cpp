#include "logic.hpp"

#include "params.hpp"

#include "Vpll_model.h"
#include "Vpll_model___024root.h"
#include "verilated.h"

#include <cmath>

namespace model {

namespace {

constexpr double word_one = 65536.0;

}  // namespace

Logic::Logic(const Presets& presets) : context_(new VerilatedContext), top_(new Vpll_model(context_.get()))
{
    if (presets.ratio < 12 || presets.ratio > 18)
        throw ModelError("logic: N = " + std::to_string(presets.ratio) + " is outside 12 to 18");
    if (!(presets.word >= 0.0 && presets.word < 64.0))
        throw ModelError("logic: the preset word must lie in 0 to 64");
    top_->preset_enable = presets.enable;
    top_->preset_band = presets.band;
    top_->preset_word = static_cast<uint32_t>(std::lround(presets.word * word_one));
    top_->preset_track = presets.track;
    top_->preset_div_m = presets.ratio >= 16;
    top_->preset_div_s = presets.ratio >= 16 ? presets.ratio - 16 : presets.ratio - 12;
    top_->clk_ckd4 = 0;
    top_->clk_ref = 0;
    top_->div_tc = 0;
    top_->late = 0;
    top_->standby = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;

    // Verilated flops reset on the falling edge only, so RST_N starts high, and clk_ref runs
    // twice first so that the clk_ref domain's synchronised reset also falls.
    top_->rst_n = 1;
    top_->eval();
    for (int i = 0; i < 2; ++i) {
        top_->clk_ref = 1;
        top_->eval();
        top_->clk_ref = 0;
        top_->eval();
    }
    top_->rst_n = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

// an evaluation also takes a pending fall of CKD4
void Logic::evaluate()
{
    top_->eval();
    ckd4_fall_pending_ = false;
}

void Logic::release()
{
    top_->rst_n = 1;
    evaluate();
}

void Logic::reference_edge(bool rising)
{
    if (rising && write_pending_) {
        top_->reg_addr = write_address_;
        top_->reg_wdata = write_value_;
        top_->reg_we = 1;
    }
    top_->clk_ref = rising;
    evaluate();
    if (rising && write_pending_) {
        top_->reg_we = 0;
        evaluate();
        write_pending_ = false;
    }
}

// Every evaluation reruns all of the logic's input paths, so a CKD4 edge is evaluated once. DIV_TC
// and LATE go in with the rising edge, since only CKD4 flops sample them, and the falling edge is
// left to the next evaluation, since no logic acts on it (test_loop checks that the loop is the
// same). Two CKD4 edges in a row still need an evaluation for the fall between them.
void Logic::ckd4_edge(bool div_tc, bool late)
{
    if (ckd4_fall_pending_)
        evaluate();
    top_->div_tc = div_tc;
    top_->late = late;
    top_->clk_ckd4 = 1;
    evaluate();
    top_->clk_ckd4 = 0;
    ckd4_fall_pending_ = true;
}

Controls Logic::controls() const
{
    Controls controls;
    controls.band = top_->band;
    controls.fine = __builtin_popcountll(top_->fine);
    controls.prop = top_->prop;
    controls.dco_en = top_->dco_en;
    controls.div_rst = top_->div_rst;
    controls.pfd_rst = top_->pfd_rst;
    controls.div_m = top_->div_m ? 4 : 3;
    controls.div_s = top_->div_s;
    return controls;
}

void Logic::set_standby(bool standby)
{
    top_->standby = standby;
    evaluate();
}

// applied on the next rising REF edge
void Logic::write_register(int address, int value)
{
    write_pending_ = true;
    write_address_ = address;
    write_value_ = value;
}

int Logic::read_register(int address)
{
    top_->reg_addr = address;
    evaluate();
    return top_->reg_rdata;
}

bool Logic::lock() const { return top_->lock; }
bool Logic::lol() const { return top_->lol; }
bool Logic::cal_fail() const { return top_->cal_fail; }
bool Logic::tracking() const { return top_->rootp->pll_ctrl__DOT__tracking; }
int Logic::band() const { return top_->band; }
double Logic::word() const { return top_->rootp->pll_ctrl__DOT__word / word_one; }
int Logic::state() const { return top_->rootp->pll_ctrl__DOT__u_sequencer__DOT__state; }
int Logic::beta() const { return top_->rootp->pll_ctrl__DOT__beta; }
int Logic::boost() const { return top_->rootp->pll_ctrl__DOT__boost; }
bool Logic::window_end() const { return top_->rootp->pll_ctrl__DOT__u_lock_monitor__DOT__evaluate; }

int Logic::window_sum() const
{
    int sum = top_->rootp->pll_ctrl__DOT__u_lock_monitor__DOT__sum & 0x3ff;
    return sum >= 0x200 ? sum - 0x400 : sum;
}

}  // namespace model
