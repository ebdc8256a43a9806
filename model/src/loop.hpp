#pragma once

#include "dco.hpp"
#include "fit.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <utility>

class Vzintap_logic;
class VerilatedContext;
class VerilatedVcdC;

namespace zintap {

constexpr double kRefPeriod = 20e-9;
constexpr double kRefHz = 50e6;

enum State { kReset = 0, kWait = 1, kSearch = 2, kAcquire = 3, kCalibrate = 4, kTrack = 5, kManual = 6 };

uint16_t ctrl_word(bool enable, bool start, bool manual, bool track, int ratio, int wait);

// Event-driven loop: reference edges, DCO edges at the fitted law of the
// codes in force, divider with its delay, TDC thresholds, BB-PFD with its
// arbiter offset, and the Verilated logic clocked on ckr.
class Loop {
public:
    Loop(const Fit& fit, uint32_t seed, bool traced = false);
    ~Loop();

    // Reference edge k comes at k*T + offset(k); the offset may change for edges not yet reached
    std::function<double(long)> ref_offset;
    double law_scale = 1;        // DCO frequency multiplier (drift, shifted targets)
    int q_force = -1;            // TDC code forced into the logic, -1 for none
    double start_phase = NAN;    // DCO phase when dco_en rises; NAN: random

    void write(int address, uint16_t value) { writes_.emplace_back(address, value); }
    uint16_t read(int address);
    void step();
    template <typename Cond>
    long run_until(long limit, Cond cond) {
        for (long i = 0; i < limit; i++) {
            step();
            if (cond()) return cycle_;
        }
        return -1;
    }

    long cycle() const { return cycle_; }
    double ref_time(long k) const { return k * kRefPeriod + (ref_offset ? ref_offset(k) : 0); }
    Vzintap_logic& logic() { return *logic_; }
    int state() const;
    bool lock() const;
    int ratio() const;
    int tdc_count() const;
    double gain() const;                    // g of the filter
    double code() const;                    // fine code of the DAC in force, tracking included
    int band() const;
    double dco_frequency() const { return dco_.target(); }
    double fb_time(long k, bool* found = nullptr) const;   // feedback edge nearest reference edge k
    double first_fb_after_release() const { return first_fb_; }
    const Fit& fit() const { return fit_; }
    uint8_t retimed_q() const { return q_retimed_; }
    void set_pfd(int state, bool lead) { pfd_ = state; lead_ = lead; }

    // VCD of the logic's signals from now on, in ps of loop time; the loop must be built traced
    void open_vcd(const std::string& path);
    void close_vcd();

    // Fine code with fraction, as FINE holds it, whose mean frequency is the target in a band
    uint16_t fine_register(int band, double target_hz) const;
    double dac_frequency(int band, int fine, int trk) const;

private:
    const Fit& fit_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vzintap_logic> logic_;
    std::mt19937 rng_;
    Dco dco_;
    long cycle_ = 0;
    std::deque<std::pair<int, uint16_t>> writes_;
    std::unique_ptr<VerilatedVcdC> vcd_;
    bool traced_ = false;
    uint64_t vcd_time_ = 0;

    // divider
    bool held_ = true;
    double next_edge_phase_ = 0;
    std::deque<double> pending_fb_;
    double first_fb_ = NAN;

    // detectors
    uint8_t q_sampled_ = 0x0F, q_retimed_ = 0x0F;
    int pfd_ = 0;
    bool lead_ = false;
    double edge_time_ = 0;       // first edge of the pair in the PFD
    std::map<long, double> fb_times_;

    void advance(double until);
    void feedback_edge(double t);
    uint8_t tdc(double t) const;
    void update_dco(double t);
    void dump(double t);
};

}  // namespace zintap
