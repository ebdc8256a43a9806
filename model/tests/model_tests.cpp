#include "Vzintap_logic.h"
#include "dco.hpp"
#include "fit.hpp"
#include "linear.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

using namespace zintap;

namespace {

int failures = 0;

void expect(bool ok, const std::string& name, const std::string& detail = "") {
    std::printf("%s %s %s\n", ok ? "ok  " : "FAIL", name.c_str(), detail.c_str());
    if (!ok) failures++;
}

bool throws(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Linear law: 600 MHz at band 0, fine 0, 40 MHz a band, 1.5 MHz a fine LSB
Fit synthetic_fit() {
    Fit f;
    f.corner = "test";
    f.fine_codes = {0, 16, 32, 48, 63};
    for (int b = 0; b < 16; b++) {
        std::vector<double> row;
        for (double c : f.fine_codes) row.push_back(600e6 + b * 40e6 + c * 1.5e6);
        f.bands_hz.push_back(row);
    }
    f.trk_bits = ZINTAP_TRK_BITS;
    f.trk_lsb = 1.0 / (1 << ZINTAP_TRK_BITS);
    f.settle_tau = 0;
    f.divider_delay = 200e-12;
    for (int i = 0; i < 8; i++) f.thresholds[size_t(i)] = (i - 3.5) * 12e-12;
    f.arbiter_offset = 0;
    return f;
}

// DCO LAW
void dco_tests() {
    Dco fixed;
    fixed.start(1e-9, 750e6, 0.25);
    double t = fixed.time_of_phase(0.25 + 1000);
    expect(std::abs(t - (1e-9 + 1000 / 750e6)) < 1e-15, "dco.fixed_code_1000_periods",
           std::to_string((t - 1e-9) * 1e9) + " ns");

    // a step from 700 to 800 MHz with a 2 ns lag: the phase lags the target by (f1 - f2) tau
    Dco lagged(2e-9);
    lagged.start(0, 700e6, 0);
    lagged.set_target(10e-9, 800e6);
    double late = 200e-9;
    double expected = 700e6 * 10e-9 + 800e6 * (late - 10e-9) + (700e6 - 800e6) * 2e-9 * (1 - std::exp(-95.0));
    expect(std::abs(lagged.phase_at(late) - expected) < 1e-6, "dco.lag_phase");
    double edge = lagged.time_of_phase(50.0);
    expect(std::abs(lagged.phase_at(edge) - 50.0) < 1e-9 && edge > 10e-9, "dco.lag_edge_time");
    expect(std::abs(lagged.frequency_at(10e-9 + 2e-9) - (800e6 - 100e6 / std::exp(1.0))) < 1, "dco.lag_one_tau");

    // an overshoot: a 10 MHz step with kick 3 starts 30 MHz above the new target
    Dco kicked(5e-9, 3);
    kicked.start(0, 700e6, 0);
    kicked.set_target(10e-9, 710e6);
    expect(std::abs(kicked.frequency_at(10e-9) - 740e6) < 1 && std::abs(kicked.frequency_at(15e-9) - (710e6 + 30e6 / std::exp(1.0))) < 1,
           "dco.kick_frequency");
    double extra = 30e6 * 5e-9 * (1 - std::exp(-20.0));
    expect(std::abs(kicked.phase_at(110e-9) - (7.0 + 71.0 + extra)) < 1e-6, "dco.kick_phase",
           std::to_string(kicked.phase_at(110e-9)));

    Fit f = synthetic_fit();
    expect(std::abs(f.frequency(3, 20) - (600e6 + 120e6 + 30e6)) < 1e-3, "fit.law_between_points");
    expect(std::abs(f.slope(3, 40) - 1.5e6) < 1e-3, "fit.slope");
}

// LOOP OPEN, FIXED CODE
// Manual override at band 3, fine 20 with no fraction: 750 MHz exactly, so
// the feedback edges come every 20 ns and the error stays put; a reference
// moved 50 ps late lowers the error by exactly 50 ps, and the TDC count is
// the number of thresholds below the error.
void open_loop_tests() {
    Fit f = synthetic_fit();
    Loop loop(f, 7);
    loop.write(0, ctrl_word(true, false, true, false, 15, 4));
    loop.write(2, 3);
    loop.write(3, 20 << 8);
    loop.write(0, ctrl_word(true, true, true, false, 15, 4));
    for (int i = 0; i < 60; i++) loop.step();
    expect(std::abs(loop.dco_frequency() - 750e6) < 1e-3, "open.frequency_750");

    long k = loop.cycle() - 2;
    bool ok1 = false, ok2 = false;
    double interval = loop.fb_time(k, &ok1) - loop.fb_time(k - 10, &ok2);
    expect(ok1 && ok2 && std::abs(interval - 10 * 20e-9) < 1e-15, "open.fb_period_n15", std::to_string(interval * 1e9) + " ns");

    // centre the error on the TDC, then step the reference
    double error0 = loop.fb_time(k) - loop.ref_time(k);
    long step_at = loop.cycle() + 1;
    double centre = -error0 + 5e-12;
    loop.ref_offset = [=](long j) { return j < step_at ? 0.0 : -centre; };
    for (int i = 0; i < 3; i++) loop.step();
    double before = loop.fb_time(loop.cycle() - 1) - loop.ref_time(loop.cycle() - 1);
    expect(std::abs(before - 5e-12) < 1e-15, "open.error_set", std::to_string(before * 1e12) + " ps");
    long late_at = loop.cycle() + 1;
    loop.ref_offset = [=](long j) { return j < step_at ? 0.0 : (j < late_at ? -centre : -centre + 50e-12); };
    loop.step();
    loop.step();
    double after = loop.fb_time(loop.cycle() - 1) - loop.ref_time(loop.cycle() - 1);
    expect(std::abs(after - before + 50e-12) < 1e-15, "open.reference_50ps_late", std::to_string(after * 1e12) + " ps");
    loop.step();
    int expected = 0;
    for (double t : f.thresholds) expected += t < after;
    expect(loop.tdc_count() == expected && expected == 0, "open.tdc_count_after_step",
           std::to_string(loop.tdc_count()) + " codes, expected " + std::to_string(expected));
    loop.ref_offset = [=](long j) { return j < step_at ? 0.0 : -centre - 20e-12; };
    for (int i = 0; i < 3; i++) loop.step();
    expect(loop.tdc_count() == 6, "open.feedback_25ps_late_count_6", std::to_string(loop.tdc_count()));
}

// LINEAR TRANSFER
// A proportional loop with no delay, H = c / (z - 1 + c), falls to -3 dB
// where cos(wT) = (1 + (1 - c)^2 - 2 c^2) / (2 (1 - c)).
void linear_tests() {
    LinearLoop l;
    l.k = 1.6;
    l.gain = 1;
    l.kp = 1.0 / 16;
    l.ki = 0;
    l.delay = 0;
    double c = 0.1;
    double expected = std::acos((1 + (1 - c) * (1 - c) - 2 * c * c) / (2 * (1 - c))) / (2 * M_PI) * kRefHz;
    Response r = summarise(l);
    expect(std::abs(r.bandwidth_hz / expected - 1) < 2e-3 && r.peaking_db < 1e-6, "linear.proportional_bandwidth",
           std::to_string(r.bandwidth_hz / 1e6) + " MHz, expected " + std::to_string(expected / 1e6));

    l.k = 1.5;
    l.ki = 1.0 / 1024;
    l.delay = 1.5;
    r = summarise(l);
    expect(r.bandwidth_hz > 0.9e6 && r.bandwidth_hz < 1.2e6 && r.peaking_db > 0.5 && r.peaking_db < 1.5,
           "linear.design_point_1mhz", std::to_string(r.bandwidth_hz / 1e6) + " MHz, " + std::to_string(r.peaking_db) + " dB");
    l.gain = 2;
    expect(summarise(l).bandwidth_hz > 1.6 * r.bandwidth_hz, "linear.bandwidth_rises_with_gain");
    expect(std::abs(std::abs(l.closed(1e3)) - 1) < 1e-3, "linear.unity_at_low_frequency");
}

// INPUTS
void input_tests(const std::string& cases) {
    Fit linear = Fit::load(cases + "/fit_linear.json");
    expect(std::abs(linear.frequency(3, 20) - 750e6) < 1e-3 && linear.trk_bits == 3 &&
               std::abs(linear.tdc_step() - 12e-12) < 1e-18,
           "input.fit_file_read");
    expect(throws([&] { Fit::load(cases + "/fit_truncated.json"); }), "input.truncated_fit_fails");
    expect(throws([&] { Fit::load(cases + "/fit_seven_thresholds.json"); }), "input.seven_thresholds_fail");
    expect(throws([&] { Fit::load(cases + "/fit_missing.json"); }), "input.missing_fit_fails");
    LinearLoop l;
    l.k = 1.5;
    NoiseInput n = load_noise(cases + "/noise_short.json");
    expect(throws([&] { integrate_jitter(l, n, 12e-12, 1.5e6, 0.125, 15, 10e3, 25e6, ""); }),
           "input.noise_short_of_25mhz_fails");
    expect(throws([&] { load_noise(cases + "/noise_missing.json"); }), "input.missing_noise_fails");
}

// JITTER
// Quantization alone, white over the whole band with |H| = 1 at low
// offsets: with a very wide loop the integral tends to step^2/12 over the
// share of the Nyquist band integrated.
void jitter_tests(const std::string& cases) {
    LinearLoop l;
    l.k = 1.0;
    l.gain = 1;
    l.kp = 1.0;
    l.ki = 0;
    l.delay = 0;   // H = z^-1, |H| = 1
    NoiseInput n = load_noise(cases + "/noise_short.json");
    n.offset_hz = {1e3, 1e8};
    n.dco_dbc_hz = {-400, -400};
    n.tdc_rms_s = 0;
    JitterEstimate j = integrate_jitter(l, n, 12e-12, 1e6, 0.125, 15, 10e3, 25e6, "");
    double expected = 12e-12 / std::sqrt(12.0) * std::sqrt((25e6 - 10e3) / 25e6);
    expect(std::abs(j.quantization_s / expected - 1) < 1e-3, "jitter.quantization_white",
           std::to_string(j.quantization_s * 1e12) + " ps, expected " + std::to_string(expected * 1e12));
    expect(j.dco_s < 1e-18 && j.tdc_noise_s == 0, "jitter.silent_sources_zero");
}

}  // namespace

// VCD OF THE LOGIC
// Each reference period dumps the falling and rising ckr, so 20 periods give
// at least 40 time stamps in rising order; an untraced loop refuses a VCD.
void vcd_tests() {
    Fit f = synthetic_fit();
    const std::string path = "build/model/model_tests.vcd";
    std::remove(path.c_str());
    try {
        Loop loop(f, 3, true);
        for (int i = 0; i < 5; i++) loop.step();
        loop.open_vcd(path);
        for (int i = 0; i < 20; i++) loop.step();
    } catch (const std::exception& e) {
        expect(false, "vcd.written", e.what());
    }
    std::ifstream in(path);
    std::string line;
    bool header = false, ordered = true;
    long stamps = 0, last = -1;
    while (std::getline(in, line)) {
        header |= line.rfind("$enddefinitions", 0) == 0;
        if (!line.empty() && line[0] == '#') {
            long t = std::atol(line.c_str() + 1);
            ordered &= t > last;
            last = t;
            stamps++;
        }
    }
    expect(header && ordered && stamps >= 40, "vcd.locked_periods", std::to_string(stamps) + " stamps");

    Loop plain(f, 3);
    expect(throws([&] { plain.open_vcd(path); }), "vcd.untraced_loop_refuses");
}

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases/model";
    dco_tests();
    open_loop_tests();
    linear_tests();
    input_tests(cases);
    jitter_tests(cases);
    vcd_tests();
    std::printf("%d failed\n", failures);
    return failures ? 1 : 0;
}
