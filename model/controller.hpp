// What the loop asks of its control logic
#pragma once

namespace model {

struct Controls {
    int band = 32;
    double fine = 32.0;
    int prop = 16;
    bool dco_en = false;
    bool div_rst = true;
    bool pfd_rst = true;
    int div_m = 4;
    int div_s = 0;
};

class Controller {
public:
    virtual ~Controller() = default;

    virtual void release() = 0;
    virtual void reference_edge(bool rising) = 0;
    virtual void ckd4_edge(bool div_tc, bool late) = 0;
    virtual void comparison(double /*phase_ps*/, bool /*late*/) {}
    virtual Controls controls() const = 0;
};

}  // namespace model
