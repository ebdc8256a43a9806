#include "loop.hpp"

#include "Vzintap_logic.h"
#include "Vzintap_logic___024root.h"
#include "verilated.h"
#include "verilated_vcd_c.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#ifndef ZINTAP_TRK_BITS
#error "ZINTAP_TRK_BITS must give the width of the logic's trk port"
#endif

namespace zintap {

uint16_t ctrl_word(bool enable, bool start, bool manual, bool track, int ratio, int wait) {
    return uint16_t(enable | start << 1 | manual << 2 | track << 3 | ratio << 4 | wait << 8);
}

Loop::Loop(const Fit& fit, uint32_t seed, bool traced) : fit_(fit), rng_(seed), dco_(fit.settle_tau, fit.settle_kick) {
    if (fit.trk_bits != ZINTAP_TRK_BITS)
        throw std::runtime_error("the fitted DCO has " + std::to_string(fit.trk_bits) +
                                 " tracking bits and the logic " + std::to_string(ZINTAP_TRK_BITS));
    context_ = std::make_unique<VerilatedContext>();
    // The logic is verilated single-threaded. A context otherwise starts a
    // pool of idle threads, one a core, which cost more than the run itself
    // in a survey of many short starts.
    context_->threads(1);
    context_->quiet(true);
    traced_ = traced;
    if (traced) {
        context_->timeunit(-12);
        context_->timeprecision(-12);
        context_->traceEverOn(true);
    }
    logic_ = std::make_unique<Vzintap_logic>(context_.get());
    Vzintap_logic& d = *logic_;
    d.clk = 0;
    d.rst_n = 0;
    d.fb = 0;
    d.q = 0x0F;
    d.up = d.dn = d.lead = 0;
    d.bus_we = 0;
    d.bus_addr = 0;
    d.bus_wdata = 0;
    d.eval();
    for (int i = 0; i < 3; i++) step();
    d.rst_n = 1;
    d.eval();
    for (int i = 0; i < 3; i++) step();
}

Loop::~Loop() {
    close_vcd();
    logic_->final();
}

void Loop::open_vcd(const std::string& path) {
    if (!traced_) throw std::runtime_error("the loop was not built for a VCD");
    vcd_ = std::make_unique<VerilatedVcdC>();
    logic_->trace(vcd_.get(), 99);
    vcd_->open(path.c_str());
    if (!vcd_->isOpen()) throw std::runtime_error("cannot write " + path);
    dump(ref_time(cycle_) - kRefPeriod / 2);
}

void Loop::close_vcd() {
    if (!vcd_) return;
    vcd_->close();
    vcd_.reset();
}

// A dump at or before the last one moves 1 ps on, since the VCD writer drops a repeated time
void Loop::dump(double t) {
    if (!vcd_) return;
    uint64_t ps = uint64_t(std::max(0.0, std::round(t * 1e12)));
    vcd_time_ = ps > vcd_time_ ? ps : vcd_time_ + 1;
    vcd_->dump(vcd_time_);
}

uint16_t Loop::read(int address) {
    logic_->bus_addr = uint8_t(address);
    logic_->eval();
    return logic_->bus_rdata;
}

int Loop::state() const { return logic_->state; }
bool Loop::lock() const { return logic_->lock; }
int Loop::ratio() const { return 8 + logic_->div_p; }
int Loop::band() const { return logic_->band; }

int Loop::tdc_count() const {
    int n = 0;
    for (int i = 0; i < 8; i++) n += (q_retimed_ >> i) & 1;
    return n;
}

double Loop::gain() const {
#ifdef ZINTAP_GAIN_FRACTION
    unsigned acc = logic_->rootp->zintap_logic__DOT__u_lms__DOT__gain_acc;
    return double((acc >> ZINTAP_GAIN_DROP) << ZINTAP_GAIN_DROP) / (1 << ZINTAP_GAIN_FRACTION);
#endif
    logic_->bus_addr = 4;
    logic_->eval();
    return (logic_->bus_rdata >> 8) / 32.0;
}

double Loop::code() const { return logic_->fine + logic_->trk * fit_.trk_lsb; }

double Loop::dac_frequency(int band, int fine, int trk) const {
    return fit_.frequency(band, fine + trk * fit_.trk_lsb) * law_scale;
}

uint16_t Loop::fine_register(int band, double target_hz) const {
    int dither_bits = 8 - fit_.trk_bits;
    uint16_t best = 0;
    double best_error = INFINITY;
    for (int value = 0; value < (64 << 8); value++) {
        double trk = double(value & 0xFF) / (1 << dither_bits);
        double f = fit_.frequency(band, (value >> 8) + trk * fit_.trk_lsb) * law_scale;
        if (std::abs(f - target_hz) < best_error) {
            best_error = std::abs(f - target_hz);
            best = uint16_t(value);
        }
    }
    return best;
}

double Loop::fb_time(long k, bool* found) const {
    auto it = fb_times_.find(k);
    if (found) *found = it != fb_times_.end();
    return it == fb_times_.end() ? NAN : it->second;
}

// TDC: path i has sampled a high reference when t lies in the high half
// period of some reference edge delayed by its threshold
uint8_t Loop::tdc(double t) const {
    uint8_t q = 0;
    for (int i = 0; i < 8; i++) {
        double threshold = fit_.thresholds[size_t(i)];
        long k0 = std::lround((t - threshold) / kRefPeriod);
        for (long k = k0 - 1; k <= k0 + 1; k++) {
            double start = ref_time(k) + threshold;
            if (start <= t && t < start + kRefPeriod / 2) q |= uint8_t(1u << i);
        }
    }
    return q;
}

void Loop::feedback_edge(double t) {
    q_sampled_ = tdc(t);

    // PFD: the second edge of a pair resets it, and the arbiter gives the sign
    if (pfd_ == 0) {
        pfd_ = -1;
        edge_time_ = t;
    } else if (pfd_ == 1) {
        lead_ = (t - edge_time_) > fit_.arbiter_offset;
        pfd_ = 0;
    }

    long k0 = std::lround(t / kRefPeriod);
    long best = k0;
    for (long k = k0 - 1; k <= k0 + 1; k++)
        if (std::abs(t - ref_time(k)) < std::abs(t - ref_time(best))) best = k;
    fb_times_[best] = t;
    if (fb_times_.size() > 8192) fb_times_.erase(fb_times_.begin());
    if (std::isnan(first_fb_)) first_fb_ = t;

    // The divider's pulse is 1 ps wide in the VCD, so that it never passes the next reference edge
    logic_->fb = 1;
    logic_->eval();
    dump(t);
    logic_->fb = 0;
    logic_->eval();
    dump(t + 1e-12);
}

void Loop::advance(double until) {
    if (!held_ && dco_.running()) {
        for (;;) {
            double edge = dco_.time_of_phase(next_edge_phase_);
            if (!(edge < until)) break;
            pending_fb_.push_back(edge + fit_.divider_delay);
            next_edge_phase_ += ratio();
        }
    }
    while (!pending_fb_.empty() && pending_fb_.front() < until) {
        double t = pending_fb_.front();
        pending_fb_.pop_front();
        feedback_edge(t);
    }
}

void Loop::update_dco(double t) {
    Vzintap_logic& d = *logic_;
    double f = dac_frequency(d.band, d.fine, d.trk);
    if (!d.dco_en) {
        if (dco_.running()) dco_.stop(t);
    } else if (!dco_.running()) {
        std::uniform_real_distribution<double> phase(0.0, 1.0);
        dco_.start(t, f, std::isnan(start_phase) ? phase(rng_) : start_phase);
    } else {
        dco_.set_target(t, f);
    }
}

void Loop::step() {
    Vzintap_logic& d = *logic_;
    double ref = ref_time(cycle_);
    double ckr = ref + kRefPeriod / 2;

    // REFERENCE EDGE
    advance(ref);
    if (held_) {
        // While the divider is held both PFD inputs take the reference, the
        // releasing edge included, so the pair arrives at once and clears it.
        pfd_ = 0;
        lead_ = 0.0 > fit_.arbiter_offset;
    } else if (pfd_ == 0) {
        pfd_ = 1;
        edge_time_ = ref;
    } else if (pfd_ == -1) {
        lead_ = (edge_time_ - ref) > fit_.arbiter_offset;
        pfd_ = 0;
    }

    // divider restart, retimed by the reference
    bool restart = d.div_rst;
    if (!held_ && restart) {
        held_ = true;
        pending_fb_.clear();
    } else if (held_ && !restart && d.rst_n && dco_.running()) {
        held_ = false;
        next_edge_phase_ = std::ceil(dco_.phase_at(ref)) + ratio() - 1;
        first_fb_ = NAN;
    }
    d.clk = 0;
    d.eval();
    dump(ref);

    // CKR RISING EDGE
    advance(ckr);
    if (!writes_.empty()) {
        d.bus_we = 1;
        d.bus_addr = uint8_t(writes_.front().first);
        d.bus_wdata = writes_.front().second;
        writes_.pop_front();
    }
    d.clk = 1;
    d.eval();
    d.bus_we = 0;

    // retiming flops of the TDC and the BB-PFD
    q_retimed_ = q_force >= 0 ? uint8_t(q_force) : q_sampled_;
    d.q = q_retimed_;
    d.up = pfd_ == 1;
    d.dn = pfd_ == -1;
    d.lead = lead_;
    d.eval();
    dump(ckr);
    update_dco(ckr);
    cycle_++;
}

}  // namespace zintap
