// pll_ctrl, Verilated, as the loop's controller
#pragma once

#include "controller.hpp"

#include <cstdint>
#include <memory>

class Vpll_model;
class VerilatedContext;

namespace model {

struct Presets {
    bool enable = false;
    int band = 32;
    double word = 32.0;
    bool track = false;
    int ratio = 16;
};

// register map and sequencer states of pll_ctrl
enum Register {
    register_ratio = 0x0,
    register_beta = 0x1,
    register_cal_target = 0x2,
    register_handover = 0x3,
    register_lol = 0x4,
    register_band_step = 0x5,
    register_drift_room = 0x6,
    register_overshoot_room = 0x7,
    register_wake_boost = 0x8,
    register_control = 0x9,
    register_status = 0xA,
    register_count = 0xB,
    register_status2 = 0xC,
    register_hop_rest = 0xD,
    register_cal_band = 0xE,
    register_cal_estimate = 0xF,
};

enum SequencerState {
    state_loop = 12,
    state_freeze = 13,
    state_standby = 14,
    state_wake = 15,
};

class Logic : public Controller {
public:
    explicit Logic(const Presets& presets);
    ~Logic() override;

    void release() override;
    void reference_edge(bool rising) override;
    void ckd4_edge(bool div_tc, bool late) override;
    Controls controls() const override;

    void set_standby(bool standby);
    void write_register(int address, int value);
    bool write_pending() const { return write_pending_; }
    int read_register(int address);

    bool lock() const;
    bool lol() const;
    bool cal_fail() const;
    bool tracking() const;
    int band() const;
    double word() const;
    int state() const;
    int beta() const;
    int boost() const;
    // the lock monitor's window: its last edge, and the signed sum it is judged on there
    bool window_end() const;
    int window_sum() const;

private:
    void evaluate();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_model> top_;
    bool write_pending_ = false;
    int write_address_ = 0;
    int write_value_ = 0;
    bool ckd4_fall_pending_ = false;
};

}  // namespace model
