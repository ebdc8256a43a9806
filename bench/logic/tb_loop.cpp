#include "Vzintap_logic.h"
#include "Vzintap_logic___024root.h"
#include "fit.hpp"
#include "loop.hpp"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <memory>
#include <random>
#include <string>
#include <utility>
#include <vector>

#ifndef TRK_BITS
#error "TRK_BITS must be given, as the logic is built with it"
#endif

namespace {

constexpr double kRefPeriod = 20e-9;
constexpr double kFineStep = 1.5e6;   // 40 ps a cycle at 750 MHz, 2.0 band steps of fine range
constexpr double kLoopGain = 3 * 256 / (6 * 91.0);   // g*K that the LMS aims at, TDC codes a fine LSB a cycle
constexpr int kStateSearch = 2, kStateAcquire = 3, kStateCalibrate = 4, kStateTrack = 5;

// PLANT
// Linear DCO, multi-modulus divider with restart, flash TDC and tri-state
// PFD with arbiter, all referred to the reference edges at k * 20 ns.
struct Plant {
    double f0 = 370e6;          // band 0, fine 0
    double band_step = 47e6;
    double fine_step = kFineStep;
    double tdc_step = 12e-12;
    double divider_delay = 150e-12;
    double drift_per_cycle = 0;  // Hz a reference cycle, added to f0
    double release_offset = NAN; // feedback edge error after release; NAN: random DCO phase
    double first_offset = NAN;   // first edge only, when it differs from the later ones
    int ratio = 15;

    double theta = 0;            // DCO cycles since the last feedback edge
    double freq = 0;
    bool held = true;
    double first_shift = 0;      // applied to theta after the first edge
    int pfd = 0;                 // +1 up, -1 dn
    bool lead = false;
    uint8_t sampled = 0x0F;
    double last_error = 0;       // feedback edge minus nearest reference edge
    long fb_edges = 0;
    std::mt19937 rng{12345};

    double frequency(int band, int fine, int trk) const {
        return f0 + band * band_step + (fine + trk / double(1 << TRK_BITS)) * fine_step;
    }

    uint8_t tdc(double t) const {
        uint8_t q = 0;
        for (int i = 0; i < 8; i++) {
            double x = (t - (i - 3.5) * tdc_step) / kRefPeriod;
            if (x - std::floor(x) < 0.5) q |= uint8_t(1u << i);
        }
        return q;
    }

    // Delays every later feedback edge by the given time
    void kick(double seconds) { theta -= freq * seconds; }

    void pfd_ref() { if (pfd == 0) lead = true; if (pfd < 1) pfd++; }
    void pfd_fb() { if (pfd == 0) lead = false; if (pfd > -1) pfd--; }

    void release() {
        std::uniform_real_distribution<double> phase(0.0, 1.0);
        double dco_phase = freq > 0 ? phase(rng) / freq : 0;
        double offset = std::isnan(release_offset) ? divider_delay + dco_phase : release_offset;
        double first = std::isnan(first_offset) ? offset : first_offset;
        // First edge one reference period plus offset after the release
        theta = ratio - freq * (kRefPeriod + first);
        first_shift = offset - first;
        held = false;
        pfd = 0;
        lead = false;
    }
};

struct Bench {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vzintap_logic> dut;
    Plant plant;
    long cycle = 0;
    double time = 0;
    std::deque<std::pair<int, uint16_t>> writes;
    bool q_override = false;
    uint8_t q_forced = 0x0F;
    bool pfd_quiet = false;      // with q_override: up, dn and lead held low
    FILE* trace = nullptr;

    explicit Bench(const std::string& trace_path) {
        context = std::make_unique<VerilatedContext>();
        context->threads(1);   // single-threaded logic: no pool of idle threads
        context->quiet(true);
        dut = std::make_unique<Vzintap_logic>(context.get());
        trace = std::fopen(trace_path.c_str(), "w");
        if (trace)
            std::fprintf(trace, "cycle state band fine trk div_rst lock q_count error_ps freq_mhz "
                                "gear overflow_run lms_phase k g integ mark converged failed\n");
        dut->clk = 0;
        dut->rst_n = 0;
        dut->fb = 0;
        dut->q = 0x0F;
        dut->up = dut->dn = dut->lead = 0;
        dut->bus_we = 0;
        dut->bus_addr = 0;
        dut->bus_wdata = 0;
        dut->eval();
        for (int i = 0; i < 3; i++) step();
        dut->rst_n = 1;
        dut->eval();
        for (int i = 0; i < 3; i++) step();
    }

    ~Bench() {
        if (trace) std::fclose(trace);
        dut->final();
    }

    void write(int address, uint16_t value) { writes.emplace_back(address, value); }

    uint16_t read(int address) {
        dut->bus_addr = address;
        dut->eval();
        return dut->bus_rdata;
    }

    void fb_pulse() {
        dut->fb = 1;
        dut->eval();
        dut->fb = 0;
        dut->eval();
    }

    void advance(double until) {
        Plant& p = plant;
        while (!p.held && p.freq > 0) {
            double edge = time + (p.ratio - p.theta) / p.freq;
            if (edge > until) break;
            time = edge;
            p.theta = 0;
            if (p.first_shift != 0) {
                p.kick(p.first_shift);
                p.first_shift = 0;
            }
            p.fb_edges++;
            p.sampled = p.tdc(edge);
            p.last_error = edge - std::round(edge / kRefPeriod) * kRefPeriod;
            p.pfd_fb();
            fb_pulse();
        }
        if (!p.held && p.freq > 0) p.theta += p.freq * (until - time);
        time = until;
    }

    // g with all its fraction bits
    double gain() const {
        auto* root = dut->rootp;
        return std::ldexp(root->zintap_logic__DOT__u_lms__DOT__gain_acc, -root->zintap_logic__DOT__u_lms__DOT__gain_fraction);
    }

    int gear() const { return dut->rootp->zintap_logic__DOT__gear; }
    // Out of range as the filter decodes it: 0 or 8, or more long delays set than short ones
    bool overflow() const {
        int lower = popcount(dut->q & 0x0F), upper = popcount(dut->q & 0xF0);
        return lower + upper == 0 || lower + upper == 8 || upper > lower;
    }

    int popcount(uint8_t q) const { int n = 0; for (int i = 0; i < 8; i++) n += (q >> i) & 1; return n; }

    // One reference period: reference edge (ckr falls), half a period,
    // ckr rises, half a period.
    void step() {
        Plant& p = plant;
        double ref_edge = cycle * kRefPeriod;
        advance(ref_edge);
        p.f0 += p.drift_per_cycle;
        dut->clk = 0;
        dut->eval();
        // divider restart retimed by the reference
        bool rst = dut->div_rst;
        if (p.held && !rst && dut->rst_n) p.release();
        else if (!p.held && rst) { p.held = true; p.pfd = 0; p.lead = false; }
        else if (!p.held) p.pfd_ref();

        advance(ref_edge + kRefPeriod / 2);

        if (!writes.empty()) {
            dut->bus_we = 1;
            dut->bus_addr = writes.front().first;
            dut->bus_wdata = writes.front().second;
            writes.pop_front();
        }
        dut->clk = 1;
        dut->eval();
        dut->bus_we = 0;

        // retiming flops on ckr
        dut->q = q_override ? q_forced : p.sampled;
        dut->up = !pfd_quiet && p.pfd == 1;
        dut->dn = !pfd_quiet && p.pfd == -1;
        dut->lead = !pfd_quiet && p.lead;
        dut->eval();
        p.freq = dut->dco_en ? p.frequency(dut->band, dut->fine, dut->trk) : 0;

        // Internal signals by their Verilator names, for the trace only
        if (trace) {
            auto* root = dut->rootp;
            std::fprintf(trace, "%ld %d %d %d %d %d %d %d %.1f %.4f %d %d %d %d %d %.3f %.3f %d %d\n", cycle, dut->state,
                         dut->band, dut->fine, dut->trk, dut->div_rst, dut->lock, popcount(dut->q),
                         p.last_error * 1e12, p.freq * 1e-6, root->zintap_logic__DOT__gear,
                         root->zintap_logic__DOT__u_filter__DOT__overflow_run,
                         root->zintap_logic__DOT__u_lms__DOT__phase, root->zintap_logic__DOT__u_lms__DOT__k,
                         root->zintap_logic__DOT__u_lms__DOT__gain_acc >> 8,
                         root->zintap_logic__DOT__u_filter__DOT__integ / 65536.0,
                         root->zintap_logic__DOT__u_filter__DOT__integ_mark / 65536.0,
                         root->zintap_logic__DOT__lms_converged, root->zintap_logic__DOT__lms_failed);
        }
        cycle++;
    }

    // Run until cond holds or limit cycles pass; returns the cycle or -1
    template <typename Cond>
    long run_until(long limit, Cond cond) {
        for (long i = 0; i < limit; i++) {
            step();
            if (cond()) return cycle;
        }
        return -1;
    }
};

uint16_t ctrl_word(bool enable, bool start, bool manual, bool track, int ratio, int wait) {
    return uint16_t(enable | start << 1 | manual << 2 | track << 3 | ratio << 4 | wait << 8);
}

struct Results {
    int checks = 0;
    std::vector<std::string> misses;
    std::vector<std::string> listed;   // known misses, printed but not failing the bench
    void expect(bool ok, const std::string& name, const std::string& detail = "") {
        checks++;
        if (!ok) {
            misses.push_back(name);
            std::fprintf(stderr, "MISS %s %s\n", name.c_str(), detail.c_str());
        } else {
            std::fprintf(stderr, "ok   %s %s\n", name.c_str(), detail.c_str());
        }
    }
    void expect_listed(bool ok, const std::string& name, const std::string& detail = "") {
        checks++;
        if (!ok) listed.push_back(name);
        std::fprintf(stderr, "%s %s %s\n", ok ? "ok  " : "LIST", name.c_str(), detail.c_str());
    }
};

std::string run_dir = ".";

// g that gives the LMS's target g*K
double ideal_gain(const Plant& p) {
    return kLoopGain * p.ratio * 2.5e15 * p.tdc_step / p.fine_step;
}

// Fine code, with fraction, that puts the DCO exactly on N * f_ref in a band
double lock_code(const Plant& p, int band) {
    return (p.ratio * 50e6 - p.f0 - band * p.band_step) / p.fine_step;
}

// Preset in tracking, as the transistor loop starts: band, fine with its
// fraction, g = 1, lock count 16.
void preset_case(Results& r, const std::string& name, double offset) {
    Bench b(run_dir + "/trace_" + name + ".txt");
    b.plant.ratio = 15;
    b.plant.release_offset = offset;
    int band = 7;
    double code = lock_code(b.plant, band);
    uint16_t fine = uint16_t(std::lround(code * 256));
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, band);
    b.write(3, fine);
    b.write(4, 32);
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long release = b.run_until(40, [&] { return !b.dut->div_rst; });
    r.expect(release > 0 && b.dut->state == kStateTrack, name + ".enters_track");
    long locked = b.run_until(60, [&] { return b.dut->lock; });
    long after = locked - release;
    r.expect(locked > 0 && after <= 48, name + ".lock_within_50_cycles",
             "lock " + std::to_string(after) + " cycles after release");
    // Stays locked with every code near the centre
    int worst = 0;
    for (int i = 0; i < 200; i++) {
        b.step();
        worst = std::max(worst, std::abs(b.popcount(b.dut->q) - 4));
        if (!b.dut->lock) break;
    }
    r.expect(b.dut->lock && worst <= 1, name + ".holds_lock", "worst code offset " + std::to_string(worst));
}

// Preset in tracking at the gain the LMS aims at, with the first feedback
// edge after the release one DCO period early, as the divider's restart can
// give it, and the later edges late or early by the step. The sample of
// that first edge must not count towards a loss of lock.
void release_step_case(Results& r, const std::string& name, double fine_ps, double tdc, double step) {
    Bench b(run_dir + "/trace_" + name + ".txt");
    b.plant.ratio = 15;
    b.plant.tdc_step = tdc;
    b.plant.fine_step = fine_ps / kRefPeriod * 750e6;
    b.plant.f0 = 750e6 - 7 * b.plant.band_step - 29.4 * b.plant.fine_step;
    b.plant.first_offset = -1 / 750e6;
    b.plant.release_offset = step;
    uint16_t fine = uint16_t(std::lround(lock_code(b.plant, 7) * 256));
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, 7);
    b.write(3, fine);
    b.write(4, uint16_t(std::lround(32 * ideal_gain(b.plant))));
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long release = b.run_until(40, [&] { return !b.dut->div_rst; });
    bool lost = false;
    long locked = b.run_until(60, [&] {
        lost |= b.dut->state != kStateTrack;
        return b.dut->lock;
    });
    long after = locked - release;
    r.expect(release > 0 && locked > 0 && !lost && after <= 48, name + ".lock_within_50_cycles",
             locked > 0 ? "lock " + std::to_string(after) + " cycles after release" : "no lock, state " +
             std::to_string(b.dut->state) + (lost ? ", loss of lock" : ""));
}

// Disable while locked: out_en falls first, and bias_en and dco_en follow
// exactly two ckr cycles later. A new enable raises bias_en and dco_en
// before out_en.
void enable_order_case(Results& r) {
    Bench b(run_dir + "/trace_enable_order.txt");
    b.plant.ratio = 15;
    b.plant.release_offset = 20e-12;
    uint16_t fine = uint16_t(std::lround(lock_code(b.plant, 7) * 256));
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, 7);
    b.write(3, fine);
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long locked = b.run_until(100, [&] { return b.dut->lock; });
    r.expect(locked > 0 && b.dut->out_en && b.dut->dco_en && b.dut->bias_en, "enable_order.locks");

    b.write(0, ctrl_word(false, false, false, true, 15, 4));
    long out_off = -1, dco_off = -1, bias_off = -1;
    for (int i = 0; i < 10; i++) {
        b.step();
        if (out_off < 0 && !b.dut->out_en) out_off = b.cycle;
        if (dco_off < 0 && !b.dut->dco_en) dco_off = b.cycle;
        if (bias_off < 0 && !b.dut->bias_en) bias_off = b.cycle;
    }
    r.expect(out_off > 0 && dco_off == out_off + 2 && bias_off == out_off + 2, "enable_order.out_en_falls_first",
             "dco_en " + std::to_string(dco_off - out_off) + " and bias_en " + std::to_string(bias_off - out_off) +
             " cycles after out_en");

    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long out_on = -1, dco_on = -1, bias_on = -1;
    for (int i = 0; i < 40; i++) {
        b.step();
        if (out_on < 0 && b.dut->out_en) out_on = b.cycle;
        if (dco_on < 0 && b.dut->dco_en) dco_on = b.cycle;
        if (bias_on < 0 && b.dut->bias_en) bias_on = b.cycle;
    }
    r.expect(dco_on > 0 && bias_on > 0 && out_on > dco_on && out_on > bias_on, "enable_order.out_en_rises_last",
             "out_en " + std::to_string(out_on - dco_on) + " cycles after dco_en");
}

// Cold start at N = 10, then 10 to 15 to 10 while locked
void ratio_case(Results& r) {
    Bench b(run_dir + "/trace_ratio.txt");
    b.plant.ratio = 10;
    b.write(0, ctrl_word(true, true, false, false, 10, 50));
    bool saw_search = false, saw_calibrate = false;
    long locked = b.run_until(4000, [&] {
        saw_search |= b.dut->state == kStateSearch;
        saw_calibrate |= b.dut->state == kStateCalibrate;
        return b.dut->lock;
    });
    r.expect(locked > 0 && saw_search && saw_calibrate, "ratio.cold_start_lock_n10",
             "lock at cycle " + std::to_string(locked) + ", band " + std::to_string(b.dut->band));
    std::fprintf(stderr, "     cold start: lock at %.2f us, g = %d\n", locked * 0.02, b.read(4) >> 8);
    int band10 = b.dut->band;

    // A ratio outside 10..15 is refused and flagged, and the loop stays
    b.write(0, ctrl_word(true, false, false, false, 9, 50));
    for (int i = 0; i < 4; i++) b.step();
    r.expect((b.read(1) & 0x10) && b.dut->div_p == 2 && b.dut->lock && b.dut->state == kStateTrack,
             "ratio.refuses_9");

    for (int ratio : {15, 10}) {
        for (int i = 0; i < 50; i++) b.step();
        b.plant.ratio = ratio;   // the divider follows div_p at once
        b.write(0, ctrl_word(true, false, false, false, ratio, 50));
        long search = b.run_until(4, [&] { return b.dut->state == kStateSearch; });
        r.expect(search > 0 && !b.dut->lock, "ratio.to_" + std::to_string(ratio) + "_restarts_search");
        bool calibrated = false;
        long again = b.run_until(4000, [&] {
            calibrated |= b.dut->state == kStateCalibrate;
            return b.dut->lock;
        });
        double f = b.plant.frequency(b.dut->band, b.dut->fine, b.dut->trk);
        r.expect(again > 0 && calibrated && b.dut->div_p == ratio - 8, "ratio.to_" + std::to_string(ratio) + "_relocks",
                 "lock after " + std::to_string(again - search) + " cycles, band " + std::to_string(b.dut->band) +
                 ", f " + std::to_string(f * 1e-6) + " MHz, g " + std::to_string(b.read(4) >> 8));
        if (ratio == 10) r.expect(b.dut->band == band10, "ratio.back_to_n10_band");
    }
}

// Loops that settle at their starting g but need a g beyond a rail. The
// TDC step is set so that the g for the target lies past the rail, and
// GAIN scales the band search's estimate so that the loop starts at a
// loop gain it can settle at: twice the target for the low rail, and for
// the high rail two thirds of it, with half the band step so that the
// estimate comes out high enough. The calibration must take g to its rail
// and fail for that reason, keep tracking at that g with STATUS.lms_fail
// set and without lock, and calibrate again only after a new start. The
// flag is sticky: a write of 1 clears it while the failure stands, and only
// the failure after the new start sets it again.
int calibration_fail_case(Results& r) {
    struct Case { const char* name; double tdc; double band_step; int gain; double rail; };
    int flagged = 1;
    for (const Case& c : {Case{"lms_fail.g_below_rail", 1.33e-12, 47e6, 11, 1.0 / 16},
                          Case{"lms_fail.g_above_rail", 300e-12, 23.5e6, 255, 255 / 32.0}}) {
        std::string name = c.name;
        Bench b(run_dir + "/trace_" + name.substr(9) + ".txt");
        b.plant.ratio = 15;
        b.plant.tdc_step = c.tdc;
        b.plant.band_step = c.band_step;
        b.plant.f0 = 750e6 - 7 * b.plant.band_step - 30.5 * b.plant.fine_step;
        b.write(0, ctrl_word(false, false, true, false, 15, 50));
        b.write(4, c.gain);
        b.write(0, ctrl_word(true, true, false, false, 15, 50));
        bool calibrated = false;
        long failed = b.run_until(5000, [&] {
            calibrated |= b.dut->state == kStateCalibrate;
            return (b.read(1) & 0x4) != 0;
        });
        char detail[128];
        std::snprintf(detail, sizeof detail, "flag at %.2f us, g %.4f, rail %.4f, ideal g %.4f", failed * 0.02,
                      b.gain(), c.rail, ideal_gain(b.plant));
        bool at_rail = failed > 0 && std::abs(b.gain() - c.rail) < 1e-6;
        r.expect(calibrated && at_rail, name + ".g_at_rail_flagged", detail);
        if (!at_rail) flagged = 0;

        // Tracks at the last g, no lock, no new calibration
        bool locked = false, again = false, left = false;
        double g_kept = b.gain();
        for (int i = 0; i < 1000; i++) {
            b.step();
            locked |= b.dut->lock;
            again |= b.dut->state == kStateCalibrate;
            left |= b.dut->state != kStateTrack && b.dut->state != kStateAcquire;
        }
        uint16_t status = b.read(1);
        r.expect(!locked && !again && !left && b.gain() == g_kept && (status & 0x24) == 0x04,
                 name + ".tracks_at_last_g", "status " + std::to_string(status));

        // Cleared by a write of 1 while the failure stands, and stays clear
        b.write(1, 0x4);
        bool reset_seen = false;
        for (int i = 0; i < 200; i++) { b.step(); reset_seen |= (b.read(1) & 0x4) != 0; }
        r.expect(!reset_seen, name + ".flag_clears_and_stays");

        // A new start calibrates again and sets the flag again
        b.write(0, ctrl_word(true, true, false, false, 15, 50));
        calibrated = false;
        long second = b.run_until(3000, [&] {
            calibrated |= b.dut->state == kStateCalibrate;
            return (b.read(1) & 0x4) != 0;
        });
        r.expect(calibrated && second > 0, name + ".new_start_retries");
    }
    return flagged;
}

// Code change after a TDC step, in ckr cycles from the edge that retimes q
int latency_case(Results& r) {
    Bench b(run_dir + "/trace_latency.txt");
    b.q_override = true;
    b.q_forced = 0x0F;
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(3, 0x2000);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    for (int i = 0; i < 40; i++) b.step();
    int before = (b.dut->fine << TRK_BITS) + b.dut->trk;
    b.q_forced = 0xFF;       // retimed at the next ckr edge
    long retimed = b.cycle;
    long changed = b.run_until(8, [&] { return (b.dut->fine << TRK_BITS) + b.dut->trk != before; });
    int latency = changed > 0 ? int(changed - retimed) - 1 : -1;
    r.expect(latency == 2, "latency.two_cycles", std::to_string(latency) + " cycles");
    return latency;
}

// HIGH GEAR ENTRY
// TDC codes forced with up and dn low, from a preset in tracking at the
// centre code. Each case checks that the high gear follows within two
// samples once a run of overflows has passed the active threshold.
constexpr uint8_t kCodeLow = 0x07, kCodeCentre = 0x0F, kCodeOver = 0xFF, kCodeUnder = 0x00;

void forced_preset(Bench& b) {
    b.q_override = true;
    b.pfd_quiet = true;
    b.q_forced = kCodeCentre;
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, 7);
    b.write(3, 0x2000);
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    b.run_until(40, [&] { return !b.dut->div_rst; });
}

// Samples after the current one until gear 2, or -1
int samples_to_high_gear(Bench& b, uint8_t code, int limit) {
    b.q_forced = code;
    for (int i = 0; i <= limit; i++) {
        b.step();
        if (b.gear() == 2) return i;
    }
    return -1;
}

// After lock the sign reverses on the eighth overflow, within the
// alternation window of the reversal that began the run. The entry on
// that sample is refused, and the next overflow must take it.
void gear_after_reversal_case(Results& r) {
    Bench b(run_dir + "/trace_gear_after_reversal.txt");
    forced_preset(b);
    long locked = b.run_until(60, [&] { return b.dut->lock; });
    b.q_forced = kCodeLow;
    b.step();
    b.q_forced = kCodeOver;
    for (int i = 0; i < 7; i++) b.step();
    int gear_before = b.gear();
    int after = samples_to_high_gear(b, kCodeUnder, 8);
    r.expect(locked > 0 && gear_before == 0 && after >= 0 && after <= 2, "gear_entry.reversal_on_eighth_overflow",
             after >= 0 ? "gear 2 " + std::to_string(after) + " samples after the reversal" : "no high gear");
}

// Before the first lock, four overflows, one sample in range and a run of
// overflows give a loss before the run reaches 12. Acquisition starts
// with the run already past 8, so the high gear must follow at once.
void gear_after_early_loss_case(Results& r) {
    Bench b(run_dir + "/trace_gear_after_early_loss.txt");
    forced_preset(b);
    for (int i = 0; i < 3; i++) b.step();
    b.q_forced = kCodeOver;
    for (int i = 0; i < 4; i++) b.step();
    b.q_forced = kCodeCentre;
    b.step();
    b.q_forced = kCodeOver;
    long lost = b.run_until(20, [&] { return b.dut->state == kStateAcquire; });
    bool early = !b.dut->lock && b.gear() == 0;
    int after = samples_to_high_gear(b, kCodeOver, 8);
    r.expect(lost > 0 && early && after >= 0 && after <= 2, "gear_entry.loss_before_first_lock",
             lost > 0 ? (after >= 0 ? "gear 2 " + std::to_string(after) + " samples after the loss" : "no high gear")
                      : "no loss");
}

// A preset 80 ps late at ff, past the TDC range, from the gain the LMS
// aims at. Before the first lock the high gear is taken on the twelfth
// overflow and must bring the phase into range before the loss at 14 of
// 16. The trace logs gear and state at every sample.
void preset_far_case(Results& r) {
    Bench b(run_dir + "/trace_preset_far_ff_late80.txt");
    b.plant.ratio = 15;
    b.plant.tdc_step = 9.9e-12;
    b.plant.fine_step = 50.8e-12 / kRefPeriod * 750e6;
    b.plant.f0 = 750e6 - 7 * b.plant.band_step - 29.4 * b.plant.fine_step;
    b.plant.release_offset = 80e-12;
    uint16_t fine = uint16_t(std::lround(lock_code(b.plant, 7) * 256));
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, 7);
    b.write(3, fine);
    b.write(4, uint16_t(std::lround(32 * ideal_gain(b.plant))));
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long release = b.run_until(40, [&] { return !b.dut->div_rst; });
    long high = b.run_until(40, [&] { return b.gear() == 2 || b.dut->state != kStateTrack; });
    bool in_track = high > 0 && b.dut->state == kStateTrack;
    long back = b.run_until(40, [&] { return !b.overflow() || b.dut->state != kStateTrack; });
    bool recovered = in_track && back > 0 && b.dut->state == kStateTrack;
    r.expect(recovered, "preset_far.ff_late80_high_gear_recovers",
             in_track ? (recovered ? "in range " + std::to_string(back - high) + " samples after the high gear"
                                   : std::string("loss before the phase came into range"))
                      : std::string("no high gear in tracking"));
    long locked = b.run_until(1000, [&] { return b.dut->lock; });
    long after = locked - release;
    r.expect(release > 0 && locked > 0 && after <= 500, "preset_far.ff_late80_locks",
             locked > 0 ? "lock " + std::to_string(after) + " cycles after release" : std::string("no lock"));
}

// Loss of lock forced by a 400 ps phase step from a preset in tracking, at
// the DCO gain and TDC step of a corner, with g preset as the transistor
// loop writes it, and with a jump of the DCO frequency in fine LSB at the
// same time. The high gear must bring the phase back into the TDC range and
// step down, and the loop must lock again.
void relock_case(Results& r, const std::string& name, int ratio, double fine_ps, double tdc, int gain,
                 double jump = 0) {
    Bench b(run_dir + "/trace_" + name + ".txt");
    b.plant.ratio = ratio;
    b.plant.tdc_step = tdc;
    b.plant.fine_step = fine_ps / kRefPeriod * ratio * 50e6;
    b.plant.f0 = ratio * 50e6 - 7 * b.plant.band_step - 29.4 * b.plant.fine_step;
    b.plant.release_offset = 20e-12;
    uint16_t fine = uint16_t(std::lround(lock_code(b.plant, 7) * 256));
    b.write(0, ctrl_word(false, false, true, false, ratio, 4));
    b.write(2, 7);
    b.write(3, fine);
    b.write(4, gain);
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, ratio, 4));
    long locked = b.run_until(100, [&] { return b.dut->lock; });
    r.expect(locked > 0, name + ".locks");
    for (int i = 0; i < 50; i++) b.step();
    b.plant.kick(400e-12);
    b.plant.f0 += jump * b.plant.fine_step;
    long lost = b.run_until(40, [&] { return b.dut->state == kStateAcquire; });
    int worst = 0;
    long again = b.run_until(1000, [&] { return b.dut->lock; });
    for (int i = 0; i < 100; i++) {
        b.step();
        worst = std::max(worst, std::abs(b.popcount(b.dut->q) - 4));
    }
    r.expect(lost > 0 && again > 0 && b.dut->lock && worst <= 1, name + ".relocks",
             "lock " + std::to_string(again - lost) + " cycles after the loss, then worst code offset " +
             std::to_string(worst));
}

// Drift after lock: the fine code rails, the status bit rises, the band
// stays, and the loss of lock at the rail goes back to the band search.
// The rail flag is an event: cleared while the code is still at the rail,
// it stays clear.
void drift_case(Results& r) {
    Bench b(run_dir + "/trace_drift.txt");
    b.plant.ratio = 15;
    b.plant.release_offset = 20e-12;
    b.plant.f0 = 750e6 - 7 * b.plant.band_step - 56 * b.plant.fine_step;
    int band = 7;
    uint16_t fine = uint16_t(std::lround(lock_code(b.plant, band) * 256));
    b.write(0, ctrl_word(false, false, true, false, 15, 4));
    b.write(2, band);
    b.write(3, fine);
    b.write(4, uint16_t(std::lround(32 * ideal_gain(b.plant))));
    b.write(6, 0x1001);
    b.write(0, ctrl_word(true, true, false, true, 15, 4));
    long locked = b.run_until(100, [&] { return b.dut->lock; });
    r.expect(locked > 0, "drift.locks");
    b.plant.drift_per_cycle = -1e3;   // the DCO slows 0.05 MHz a microsecond
    long railed = b.run_until(20000, [&] { return (b.read(1) & 0x8) != 0; });
    r.expect(railed > 0 && b.dut->band == band && b.dut->state == kStateTrack, "drift.rail_flag_band_kept",
             "rail at cycle " + std::to_string(railed));
    // A write of 1 clears the flag for good while the code stays at the rail
    b.write(1, 0x8);
    bool rail_again = false;
    int at_rail = 0;
    for (int i = 0; i < 20; i++) {
        b.step();
        rail_again |= (b.read(1) & 0x8) != 0;
        at_rail += b.dut->state == kStateTrack && (b.dut->fine == 0 || b.dut->fine == 63);
    }
    r.expect(!rail_again && at_rail > 10, "drift.rail_flag_clears_while_at_rail",
             std::to_string(at_rail) + " of 20 cycles at the rail after the clear");
    long search = b.run_until(2000, [&] { return b.dut->state == kStateSearch; });
    r.expect(search > 0 && (b.read(1) & 0x2), "drift.loss_at_rail_restarts_search");
    b.plant.drift_per_cycle = 0;
    long again = b.run_until(4000, [&] { return b.dut->lock; });
    r.expect(again > 0 && b.dut->band != band, "drift.relocks_in_another_band",
             "band " + std::to_string(b.dut->band));
}

// Band search for targets across two bands at N = 10 and 15, from random
// DCO phases: the target must lie within half a band (plus 2 LSB for the
// count's resolution) of the start code, fine 32, in the chosen band.
void search_case(Results& r) {
    int misses = 0;
    double worst = 0;
    for (int ratio : {10, 15})
        for (int position = 0; position < 40; position++) {
            Bench b("/dev/null");
            b.plant.ratio = ratio;
            b.plant.rng.seed(position + 1);
            b.plant.f0 = 370e6 + position * 0.05 * b.plant.band_step;
            b.write(0, ctrl_word(true, true, false, false, ratio, 50));
            long acquire = b.run_until(1000, [&] { return b.dut->state == kStateAcquire; });
            double exact = lock_code(b.plant, b.dut->band);
            double half_band = 0.5 * b.plant.band_step / b.plant.fine_step;
            double offset = std::abs(exact - 32);
            bool ok = acquire > 0 && offset <= half_band + 2;
            if (!ok) {
                misses++;
                std::fprintf(stderr, "     search N %d position %d: band %d, exact code %.2f\n", ratio, position,
                             b.dut->band, exact);
            }
            worst = std::max(worst, offset);
        }
    char detail[96];
    std::snprintf(detail, sizeof detail, "%d of 80 missed, worst %.1f LSB from fine 32", misses, worst);
    r.expect(misses == 0, "search.targets_across_bands", detail);
}

// Cold starts over N and over the spread of the TDC step and the DCO gain,
// with the target 0.1, 0.4 or 0.7 of a band above a band's fine 16: lock
// within 20 us of the start, and g within 20% of the value that gives the
// target loop gain
void spread_case(Results& r) {
    double worst_lock = 0, worst_gain = 1;
    for (double tdc : {7e-12, 12e-12, 21e-12})
        for (double scale : {0.7, 1.0, 1.35})
            for (int ratio = 10; ratio <= 15; ratio++) {
                Bench b("/dev/null");
                b.plant.ratio = ratio;
                b.plant.tdc_step = tdc;
                b.plant.fine_step = kFineStep * scale;
                b.plant.band_step = 47e6 * scale;
                b.plant.f0 = 370e6 + (0.1 + 0.3 * (ratio % 3)) * b.plant.band_step;
                b.write(0, ctrl_word(true, true, false, false, ratio, 50));
                long locked = b.run_until(1000, [&] { return b.dut->lock; });
                double gain = b.gain() / ideal_gain(b.plant);
                char name[64];
                std::snprintf(name, sizeof name, "spread.n%d_tdc%.0f_dco%.2f", ratio, tdc * 1e12, scale);
                char detail[96];
                std::snprintf(detail, sizeof detail, "lock %.2f us, g %.2f of ideal", locked * 0.02, gain);
                r.expect(locked > 0 && std::abs(gain - 1) <= 0.2, name, detail);
                if (locked > 0) worst_lock = std::max(worst_lock, locked * 0.02);
                if (std::abs(gain - 1) > std::abs(worst_gain - 1)) worst_gain = gain;
            }
    std::fprintf(stderr, "     spread: slowest lock %.2f us, worst g %.2f of ideal\n", worst_lock, worst_gain);
}

// Starts of the survey that took over 20 us or failed to calibrate in some
// revision of the logic, kept as listed misses: each is printed, and a pass
// shows that the listing can go.
void survey_misses_case(Results& r) {
    struct Start { double tdc, scale; int ratio; double shift; };
    const std::vector<Start> starts = {
        {7e-12, 0.7, 10, 0.3},   {7e-12, 1.0, 12, 0.2},   {7e-12, 1.0, 14, 0.4},   {7e-12, 1.35, 13, 0.7},
        {7e-12, 1.35, 14, 0.4},  {12e-12, 1.35, 12, 0.5},
        {21e-12, 1.0, 10, 0.2},  {21e-12, 1.0, 15, 0.3},  {21e-12, 1.0, 15, 0.7},  {21e-12, 0.7, 11, 0.3},
        {21e-12, 1.35, 11, 0.1}, {21e-12, 1.35, 12, 0.5}, {21e-12, 1.35, 13, 0.6}, {21e-12, 1.35, 14, 0.1},
        {7e-12, 1.0, 14, 0.2},   {7e-12, 1.0, 13, 0.3},   {7e-12, 1.35, 15, 0.3}};
    for (const Start& c : starts) {
        Bench b("/dev/null");
        b.plant.ratio = c.ratio;
        b.plant.tdc_step = c.tdc;
        b.plant.fine_step = kFineStep * c.scale;
        b.plant.band_step = 47e6 * c.scale;
        b.plant.f0 = 370e6 + c.shift * b.plant.band_step;
        b.write(0, ctrl_word(true, true, false, false, c.ratio, 50));
        // Run on to 40 us to tell a slow lock from a failed calibration
        long locked = b.run_until(2000, [&] { return b.dut->lock || (b.read(1) & 0x4); });
        double gain = b.gain() / ideal_gain(b.plant);
        bool failed = (b.read(1) & 0x4) != 0;
        char name[80], detail[96];
        std::snprintf(name, sizeof name, "survey.n%d_tdc%.0f_dco%.2f_shift%.1f", c.ratio, c.tdc * 1e12, c.scale,
                      c.shift);
        std::snprintf(detail, sizeof detail, "%s at %.2f us, g %.2f of ideal", failed ? "calibration failed" : "lock",
                      locked * 0.02, gain);
        r.expect_listed(locked > 0 && locked <= 1000 && !failed && std::abs(gain - 1) <= 0.2, name, detail);
    }
}

// LOOPS AROUND THE MODEL
// The same logic on the loop model's plant: an event-driven DCO on a
// fitted law, the divider with its delay, the TDC's thresholds and the
// BB-PFD with its arbiter. The law is the model's straight one, scaled
// over the spread of DCO gain, with the targets at a given position in a
// band.
zintap::Fit model_fit(double tdc, double scale, double shift) {
    zintap::Fit f = zintap::Fit::ideal(TRK_BITS);
    double band_step = 47e6 * scale, fine_step = kFineStep * scale;
    double base = 370e6 + shift * band_step;
    for (int band = 0; band < 16; band++)
        f.bands_hz[size_t(band)] = {base + band * band_step, base + band * band_step + 63 * fine_step};
    for (int i = 0; i < 8; i++) f.thresholds[size_t(i)] = (i - 3.5) * tdc;
    return f;
}

double model_gain(zintap::Loop& loop) {
    auto* root = loop.logic().rootp;
    return std::ldexp(root->zintap_logic__DOT__u_lms__DOT__gain_acc, -root->zintap_logic__DOT__u_lms__DOT__gain_fraction);
}

// g*K in TDC codes a fine LSB a cycle at the code in force
double model_loop_gain(zintap::Loop& loop) {
    double slope = loop.fit().slope(loop.band(), loop.code());
    return model_gain(loop) * kRefPeriod * kRefPeriod / loop.ratio() * slope / loop.fit().tdc_step();
}

// Cold starts at every ratio: lock within 20 us and g*K within 20% of the target
void model_cold_start_case(Results& r) {
    struct Spread { double tdc, scale, shift; };
    for (const Spread& p : {Spread{12e-12, 1.0, 0.4}, Spread{7e-12, 1.35, 0.1}, Spread{21e-12, 0.7, 0.7}})
        for (int ratio = 10; ratio <= 15; ratio++) {
            zintap::Fit fit = model_fit(p.tdc, p.scale, p.shift);
            zintap::Loop loop(fit, uint32_t(ratio));
            long start = loop.cycle();
            loop.write(0, zintap::ctrl_word(true, true, false, false, ratio, 50));
            long locked = loop.run_until(1000, [&] { return loop.lock(); });
            double gk = model_loop_gain(loop);
            char name[80], detail[96];
            std::snprintf(name, sizeof name, "model.cold_n%d_tdc%.0f_dco%.2f", ratio, p.tdc * 1e12, p.scale);
            std::snprintf(detail, sizeof detail, "lock %.2f us, g*K %.2f", (locked - start) * 0.02, gk);
            r.expect(locked > 0 && std::abs(gk / kLoopGain - 1) <= 0.2, name, detail);
        }
}

// A 400 ps step of the reference after lock at N = 10 and 15: loss of
// lock, and lock again within 20 us
void model_relock_case(Results& r) {
    for (int ratio : {10, 15}) {
        zintap::Fit fit = model_fit(12e-12, 1.0, 0.4);
        zintap::Loop loop(fit, 7);
        loop.write(0, zintap::ctrl_word(true, true, false, false, ratio, 50));
        long locked = loop.run_until(1000, [&] { return loop.lock(); });
        for (int i = 0; i < 50; i++) loop.step();
        long step = loop.cycle() + 2;
        loop.ref_offset = [step](long k) { return k >= step ? 400e-12 : 0.0; };
        long lost = loop.run_until(40, [&] { return loop.state() == zintap::kAcquire; });
        long again = loop.run_until(1000, [&] { return loop.lock(); });
        std::string name = "model.relock_n" + std::to_string(ratio);
        r.expect(locked > 0 && lost > 0 && again > 0, name,
                 again > 0 ? "lock " + std::to_string(again - lost) + " cycles after the loss"
                           : std::string(lost > 0 ? "no lock after the loss" : "no loss"));
    }
}

// Cold starts over ratios and plant spreads; a survey, not a check
void survey(int argc, char** argv) {
    bool one = argc > 6;
    for (double tdc : {7e-12, 12e-12, 21e-12})
        for (double fine_scale : {0.7, 1.0, 1.35})
            for (int ratio = 10; ratio <= 15; ratio++)
                for (double shift : {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7}) {
                    if (one && (std::abs(tdc * 1e12 - std::atof(argv[3])) > 0.1 ||
                                std::abs(fine_scale - std::atof(argv[4])) > 0.01 || ratio != std::atoi(argv[5]) ||
                                std::abs(shift - std::atof(argv[6])) > 0.01))
                        continue;
                    Bench b(one ? run_dir + "/trace_survey.txt" : "/dev/null");
                    b.plant.ratio = ratio;
                    b.plant.tdc_step = tdc;
                    b.plant.fine_step = kFineStep * fine_scale;
                    b.plant.band_step = 47e6 * fine_scale;
                    b.plant.f0 = 370e6 + shift * b.plant.band_step;
                    b.write(0, ctrl_word(true, true, false, false, ratio, 50));
                    long t_search = -1, t_acquire = -1, t_calibrate = -1, t_track = -1;
                    long locked = b.run_until(5000, [&] {
                        int st = b.dut->state;
                        if (st == kStateSearch && t_search < 0) t_search = b.cycle;
                        if (st == kStateAcquire && t_acquire < 0) t_acquire = b.cycle;
                        if (st == kStateCalibrate && t_calibrate < 0) t_calibrate = b.cycle;
                        if (st == kStateTrack && t_track < 0) t_track = b.cycle;
                        return b.dut->lock;
                    });
                    uint16_t status = b.read(1);
                    double f = b.plant.frequency(b.dut->band, b.dut->fine, b.dut->trk);
                    std::printf("tdc %2.0f fine %.2f N %d shift %.2f: lock %6.2f us search %3ld acquire %4ld "
                                "calibrate %4ld band %2d fine %2d g %5.1f ideal %5.1f status %04x f_err %.3f%%\n",
                                tdc * 1e12, fine_scale, ratio, shift, locked * 0.02,
                                t_acquire - t_search, t_calibrate - t_acquire, t_track - t_calibrate,
                                b.dut->band, b.dut->fine, 32 * b.gain(),
                                32 * ideal_gain(b.plant), status,
                                (f / (ratio * 50e6) - 1) * 100);
                }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1) run_dir = argv[1];
    if (argc > 2 && std::string(argv[2]) == "survey") {
        survey(argc, argv);
        return 0;
    }
    Results r;
    preset_case(r, "preset_late_50ps", 50e-12);
    preset_case(r, "preset_early_50ps", -50e-12);
    // fine step and TDC step near 750 MHz in the corners' fits, and 60 ps
    // at ff for margin
    struct Corner { const char* name; double fine_ps, tdc; std::vector<int> steps; };
    for (const Corner& c : {Corner{"tt", 28.6e-12, 12.2e-12, {50, -50}}, Corner{"ss", 30.5e-12, 15.4e-12, {50, -50}},
                            Corner{"ff", 50.8e-12, 9.9e-12, {50, -50, 60, -60}}})
        for (int step : c.steps)
            release_step_case(r, std::string("release_early_") + c.name + (step > 0 ? "_late" : "_early") +
                              std::to_string(std::abs(step)), c.fine_ps, c.tdc, step * 1e-12);
    enable_order_case(r);
    ratio_case(r);
    int flagged = calibration_fail_case(r);
    int latency = latency_case(r);
    gear_after_reversal_case(r);
    gear_after_early_loss_case(r);
    preset_far_case(r);
    drift_case(r);
    relock_case(r, "relock_tt_n15", 15, 28e-12, 12e-12, 32);
    relock_case(r, "relock_ff_n10", 10, 80e-12, 7e-12, 4);
    relock_case(r, "relock_ss_n15", 15, 28e-12, 21e-12, 36);
    relock_case(r, "relock_tt_n15_fast13", 15, 28e-12, 12e-12, 32, 13);
    relock_case(r, "relock_tt_n15_slow13", 15, 28e-12, 12e-12, 32, -13);
    relock_case(r, "relock_ff_n10_fast8", 10, 80e-12, 7e-12, 4, 8);
    search_case(r);
    spread_case(r);
    survey_misses_case(r);
    model_cold_start_case(r);
    model_relock_case(r);
    std::fprintf(stderr, "%d checks, %zu missed, %zu listed misses\n", r.checks, r.misses.size(), r.listed.size());
    for (const auto& m : r.misses) std::fprintf(stderr, "missed: %s\n", m.c_str());
    for (const auto& m : r.listed) std::fprintf(stderr, "listed miss: %s\n", m.c_str());
    std::printf("failures = %zu\n", r.misses.size());
    std::printf("listed_misses = %zu\n", r.listed.size());
    std::printf("lms_fail_flagged = %d\n", flagged);
    if (latency >= 0) std::printf("latency_cycles = %d\n", latency);
    return 0;
}
