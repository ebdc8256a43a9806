#include "Vzintap_logic.h"
#include "fit.hpp"
#include "linear.hpp"
#include "loop.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace zintap;

namespace {

constexpr double kPi = 3.14159265358979323846;
const char* kStateNames[] = {"reset", "wait", "band_search", "acquire", "calibrate", "track", "manual", "state7"};

// Tolerances of the bandwidth check against the linear transfer
constexpr double kBandwidthTolerance = 0.15;   // relative
constexpr double kPeakingTolerance = 0.5;      // dB

// The specification's cold-start limit, for the survey's count of slow starts
constexpr double kColdLimitUs = 20;

struct Options {
    std::map<std::string, std::string> values;

    std::string get(const std::string& key, const std::string& fallback = "") const {
        auto it = values.find(key);
        return it == values.end() ? fallback : it->second;
    }
    double number(const std::string& key, double fallback) const {
        auto it = values.find(key);
        if (it == values.end()) return fallback;
        char* end = nullptr;
        double v = std::strtod(it->second.c_str(), &end);
        if (end == it->second.c_str() || *end) throw std::runtime_error("--" + key + " takes a number");
        return v;
    }
};

std::vector<int> ratios(const Options& o) {
    std::string text = o.get("ratio", "10-15");
    std::vector<int> out;
    auto dash = text.find('-');
    int first = std::atoi(text.c_str());
    int last = dash == std::string::npos ? first : std::atoi(text.c_str() + dash + 1);
    for (int n = first; n <= last; n++) out.push_back(n);
    for (int n : out)
        if (n < 10 || n > 15) throw std::runtime_error("ratios are 10 to 15");
    return out;
}

// COLD START
struct ColdStart {
    long lock_cycle = -1;
    std::array<long, 8> cycles{};
    double lock_us() const { return lock_cycle < 0 ? NAN : lock_cycle * kRefPeriod * 1e6; }
};

// The loop constructor releases reset 3 cycles before it returns, so the
// lock time counts from there.
ColdStart cold_start(Loop& loop, int ratio, long limit) {
    ColdStart c;
    const long release = loop.cycle() - 3;
    loop.write(0, ctrl_word(true, true, false, false, ratio, 50));
    c.cycles[0] = 3;
    for (long i = 0; i < limit; i++) {
        loop.step();
        if (loop.lock()) {
            c.lock_cycle = loop.cycle() - release;
            break;
        }
        c.cycles[size_t(loop.state())]++;
    }
    return c;
}

// LATENCY
// Reference periods from the feedback edge to the DAC change: half a period
// to the retiming edge of ckr, then the logic's own cycles.
double logic_delay(const Fit& fit) {
    Loop loop(fit, 1);
    loop.q_force = 0x0F;
    loop.write(0, ctrl_word(false, false, true, false, 15, 4));
    loop.write(3, 0x2000);
    loop.write(0, ctrl_word(true, true, false, true, 15, 4));
    for (int i = 0; i < 40; i++) loop.step();
    auto code = [&] { return loop.logic().fine * 64 + loop.logic().trk; };
    int before = code();
    loop.q_force = 0xFF;
    long retimed = loop.cycle();
    long changed = loop.run_until(8, [&] { return code() != before; });
    if (changed < 0) throw std::runtime_error("the DAC code did not follow a TDC step");
    return 0.5 + double(changed - retimed - 1);
}

// The TDC and DCO gains default to the mean threshold step and the fitted
// slope; the sweep passes the gains that the loop saw instead.
LinearLoop linear_of(Loop& loop, double delay, double tdc_gain = 0, double dco_gain = 0) {
    LinearLoop l;
    const Fit& fit = loop.fit();
    int ratio = loop.ratio();
    double kdco = dco_gain > 0 ? dco_gain : fit.slope(loop.band(), loop.code()) * loop.law_scale;
    double codes_per_s = tdc_gain > 0 ? tdc_gain : 1 / fit.tdc_step();
    l.k = kRefPeriod * kRefPeriod / ratio * kdco * codes_per_s;
    l.gain = loop.gain();
    uint16_t filter = loop.read(5);
    l.kp = std::ldexp(1.0, -int(filter & 0xF));
    l.ki = std::ldexp(1.0, -int((filter >> 4) & 0xF));
    l.delay = delay;
    l.tau = fit.settle_tau;
    l.kick = fit.settle_kick;
    return l;
}

// BANDWIDTH
// Sinusoidal phase modulation of the reference, whole periods of the
// reference rate, 2.5 TDC steps deep; the feedback edges' deviation over
// the reference's gives H at each frequency.
// Least-squares slope of y against x
struct Slope {
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    void add(double x, double y) { n++; sx += x; sy += y; sxx += x * x; sxy += x * y; }
    double value() const {
        double var = sxx - sx * sx / n;
        return n > 2 && var > 0 ? (sxy - sx * sy / n) / var : NAN;
    }
};

struct Sweep {
    std::vector<double> f, magnitude;
    Response response;
    long unlocked = 0;   // measured cycles with the lock flag low
    double tdc_gain = NAN;   // TDC codes a second of feedback delay
    double dco_gain = NAN;   // Hz a fine LSB of the logic's code
};

// The thresholds are unevenly spaced and the tracking DAC has a gap at
// each carry, so the loop gain about the lock point is not the mean one.
// Both gains are taken as least-squares slopes over the measured cycles.
Sweep sweep(Loop& loop, double depth_s) {
    Sweep s;
    Slope tdc, dco;
    const double trk_unit = 1.0 / (1 << loop.fit().trk_bits);
    const int points = 20;
    for (int i = 0; i < points; i++) {
        int period = int(std::lround(1000 * std::pow(5.0 / 1000, double(i) / (points - 1))));
        long start = loop.cycle();
        auto offset = [start, period, depth_s](long k) {
            return k < start ? 0.0 : depth_s * std::sin(2 * kPi * double(k - start) / period);
        };
        loop.ref_offset = offset;
        long settle = period * ((400 + period - 1) / period);
        long measure = period * ((3000 + period - 1) / period);
        for (long k = 0; k < settle; k++) loop.step();
        std::complex<double> x_fb = 0, x_ref = 0;
        for (long k = 0; k < measure; k++) {
            loop.step();
            s.unlocked += !loop.lock();
            long cycle = loop.cycle() - 1;
            bool found = false;
            double t = loop.fb_time(cycle, &found);
            if (!found) throw std::runtime_error("a feedback edge went missing during the sweep");
            std::complex<double> w = std::polar(1.0, -2 * kPi * double(cycle - start) / period);
            x_fb += w * (t - cycle * kRefPeriod);
            x_ref += w * offset(cycle);
            tdc.add(t - loop.ref_time(cycle), loop.tdc_count());
            const auto& logic = loop.logic();
            dco.add(logic.fine + logic.trk * trk_unit, loop.dac_frequency(logic.band, logic.fine, logic.trk));
        }
        s.f.push_back(kRefHz / period);
        s.magnitude.push_back(std::abs(x_fb / x_ref));
    }
    loop.ref_offset = nullptr;
    s.response = summarise(s.f, s.magnitude);
    s.tdc_gain = tdc.value();
    s.dco_gain = dco.value();
    if (!(s.tdc_gain > 0 && s.dco_gain > 0)) throw std::runtime_error("the sweep gave no TDC or DCO gain");
    return s;
}

// SIGNOFF: cold start, bandwidth and peaking at every ratio, random jitter
int signoff(const Fit& fit, const Options& o) {
    double delay = logic_delay(fit);
    std::printf("# logic delay %.2f reference periods from the feedback edge to the DAC change\n", delay);
    double worst_lock = -1, bw_min = INFINITY, bw_max = 0, peak_max = -INFINITY;
    int worst_ratio = 0;
    ColdStart worst;
    bool agree = true, all_locked = true;
    LinearLoop at_750;
    double kdco_750 = 0;
    for (int ratio : ratios(o)) {
        Loop loop(fit, uint32_t(o.number("seed", 1)) + uint32_t(ratio));
        ColdStart c = cold_start(loop, ratio, 5000);
        if (c.lock_cycle < 0) {
            std::printf("# N %d: no lock within 100 us, state %s, STATUS 0x%04x\n", ratio, kStateNames[loop.state()], loop.read(1));
            all_locked = false;
            continue;
        }
        if (c.lock_us() > worst_lock) {
            worst_lock = c.lock_us();
            worst = c;
            worst_ratio = ratio;
        }
        for (int i = 0; i < 200; i++) loop.step();
        const double gain_before = loop.gain();
        Sweep swept = sweep(loop, o.number("depth", 2.5) * fit.tdc_step());
        LinearLoop linear = linear_of(loop, delay, swept.tdc_gain, swept.dco_gain);
        linear.gain = gain_before;
        Response model = swept.response;
        // The linear transfer is read at the sweep's own frequencies, so that both miss the
        // top of the peak alike.
        std::vector<double> linear_magnitude;
        for (double f : swept.f) linear_magnitude.push_back(std::abs(linear.closed(f)));
        Response reference = summarise(swept.f, linear_magnitude);
        if (!o.get("sweep").empty()) {
            FILE* table = std::fopen((o.get("sweep") + "_n" + std::to_string(ratio) + ".txt").c_str(), "w");
            if (!table) throw std::runtime_error("cannot write the sweep table");
            std::fprintf(table, "# f_hz model_db linear_db\n");
            for (size_t i = 0; i < swept.f.size(); i++)
                std::fprintf(table, "%.6e %.3f %.3f\n", swept.f[i], 20 * std::log10(swept.magnitude[i]),
                             20 * std::log10(std::abs(linear.closed(swept.f[i]))));
            std::fclose(table);
        }
        double gain_after = loop.gain();
        if (gain_after != linear.gain)
            std::printf("# N %d: g moved from %.3f to %.3f during the sweep\n", ratio, linear.gain, gain_after);
        bool ok = std::abs(model.bandwidth_hz / reference.bandwidth_hz - 1) <= kBandwidthTolerance &&
                  std::abs(model.peaking_db - reference.peaking_db) <= kPeakingTolerance && swept.unlocked == 0;
        if (swept.unlocked)
            std::printf("# N %d: the lock flag fell for %ld cycles of the sweep\n", ratio, swept.unlocked);
        agree &= ok;
        std::printf("# N %d: lock %.2f us, band %d, code %.3f, g %.3f, gK %.3f (TDC x%.2f, DCO x%.2f); "
                    "bandwidth %.3f MHz (linear %.3f), peaking %.2f dB (linear %.2f)%s\n",
                    ratio, c.lock_us(), loop.band(), loop.code(), linear.gain, linear.gain * linear.k,
                    swept.tdc_gain * fit.tdc_step(), swept.dco_gain / fit.slope(loop.band(), loop.code()),
                    model.bandwidth_hz / 1e6, reference.bandwidth_hz / 1e6, model.peaking_db, reference.peaking_db,
                    ok ? "" : " DISAGREE");
        bw_min = std::min(bw_min, model.bandwidth_hz);
        bw_max = std::max(bw_max, model.bandwidth_hz);
        peak_max = std::max(peak_max, model.peaking_db);
        if (ratio == 15) {
            at_750 = linear;
            kdco_750 = fit.slope(loop.band(), loop.code());
        }
    }

    // FIGURES
    if (worst_lock > 0) {
        std::printf("# cold start at N %d:", worst_ratio);
        for (int s = 0; s < 6; s++) std::printf(" %s %.2f us", kStateNames[s], worst.cycles[size_t(s)] * kRefPeriod * 1e6);
        std::printf("\n");
    }
    if (all_locked) {
        std::printf("bw_min_mhz = %.4f\n", bw_min / 1e6);
        std::printf("bw_max_mhz = %.4f\n", bw_max / 1e6);
        std::printf("peaking_db = %.3f\n", peak_max);
        std::printf("lock_us = %.3f\n", worst_lock);
    }
    // 1: the sweep disagrees with the linear transfer; 4: a ratio did not
    // lock, so bandwidth, peaking and lock time are withheld
    int status = !agree ? 1 : (all_locked ? 0 : 4);
    if (!agree)
        std::fprintf(stderr, "model: bandwidth or peaking differs from the linear transfer by more than %.0f%% or %.1f dB\n",
                     kBandwidthTolerance * 100, kPeakingTolerance);

    std::string noise = o.get("noise");
    if (noise.empty()) {
        std::fprintf(stderr, "model: no noise file, so no random jitter estimate\n");
        if (status == 0) status = 3;
    } else if (kdco_750 <= 0) {
        std::fprintf(stderr, "model: no locked run at N = 15, so no random jitter estimate\n");
        status = 1;
    } else {
        JitterEstimate j = integrate_jitter(at_750, load_noise(noise), fit.tdc_step(), kdco_750, fit.trk_lsb, 15,
                                            10e3, 25e6, o.get("psd"));
        std::printf("# random jitter estimate, 10 kHz to 25 MHz at 750 MHz: DCO %.2f, TDC noise %.2f, "
                    "quantization %.2f, sigma-delta %.2f ps rms\n",
                    j.dco_s * 1e12, j.tdc_noise_s * 1e12, j.quantization_s * 1e12, j.sigma_delta_s * 1e12);
        std::printf("rj_ps = %.3f\n", j.total_s * 1e12);
    }
    return status;
}

int nearest_band(const Fit& fit, double target) {
    int best = 0;
    for (int b = 1; b < fit.bands(); b++)
        if (std::abs(fit.frequency(b, 32) - target) < std::abs(fit.frequency(best, 32) - target)) best = b;
    return best;
}

// R3: TDC code histogram in lock
int histogram(const Fit& fit, const Options& o) {
    int status = 0;
    const long cycles = long(o.number("cycles", 5000));
    for (int ratio : ratios(o)) {
        Loop loop(fit, uint32_t(o.number("seed", 1)) + uint32_t(ratio));
        ColdStart c = cold_start(loop, ratio, 5000);
        if (c.lock_cycle < 0) {
            std::printf("N %d: no lock\n", ratio);
            status = 1;
            continue;
        }
        std::array<long, 9> counts{};
        long unlocked = 0;
        for (long i = 0; i < cycles; i++) {
            loop.step();
            counts[size_t(loop.tdc_count())]++;
            unlocked += !loop.lock();
        }
        bool lost = (loop.read(1) & 0x2) != 0;
        std::printf("N %d: %ld cycles, codes 0..8:", ratio, cycles);
        for (long n : counts) std::printf(" %ld", n);
        std::printf("; cycles without lock %ld, lock_lost %d\n", unlocked, int(lost));
        if (unlocked || lost) status = 1;
    }
    return status;
}

// R7: band search for targets 0.4 to 2% either side of a band centre, from
// eight DCO starting phases and both PFD states
int search(const Fit& fit, const Options& o) {
    int misses = 0, runs = 0;
    for (int ratio : ratios(o)) {
        double target = ratio * kRefHz;
        int band = nearest_band(fit, target);
        for (double offset : {-2.0, -1.6, -1.2, -0.8, -0.4, 0.4, 0.8, 1.2, 1.6, 2.0}) {
            std::string chosen;
            int worst = 0;
            for (int phase = 0; phase < 8; phase++)
                for (int pfd : {1, -1}) {
                    Loop loop(fit, uint32_t(o.number("seed", 1)));
                    loop.law_scale = target / (fit.frequency(band, 32) * (1 + offset / 100));
                    loop.start_phase = phase / 8.0;
                    loop.set_pfd(pfd, pfd > 0);
                    loop.write(0, ctrl_word(true, true, false, false, ratio, 50));
                    long done = loop.run_until(2000, [&] { return loop.state() == kAcquire; });
                    runs++;
                    // code in the chosen band that would hold the target exactly
                    int b = loop.band();
                    double low = 0, high = 63.99;
                    for (int i = 0; i < 40; i++) {
                        double mid = (low + high) / 2;
                        (fit.frequency(b, mid) * loop.law_scale < target ? low : high) = mid;
                    }
                    int off = int(std::lround(std::abs(low - 32)));
                    bool ok = done > 0 && off <= 16 && low > 0.5 && low < 63.5;
                    misses += !ok;
                    worst = std::max(worst, off);
                    chosen += " " + std::to_string(b) + (ok ? "" : "!");
                }
            std::printf("N %d, target %+.1f%% from the centre of band %d: bands chosen%s; worst %d LSB from fine 32\n",
                        ratio, offset, band, chosen.c_str(), worst);
        }
    }
    std::printf("band search: %d of %d runs leave the target more than 16 LSB from fine 32\n", misses, runs);
    return misses ? 1 : 0;
}

// S1: after lock at -40 C the DCO law follows the temperature to 125 C over
// a ramp, through the fit's own temperature; --drift-pct gives a plain share
// instead.
int ramp(const Fit& fit, const Options& o) {
    int status = 0;
    // law scale against temperature, piecewise linear through the fitted points
    std::vector<std::pair<double, double>> points = {{-40, 1}, {125, 1 + o.number("drift-pct", 0) / 100}};
    std::string what = "law moved by the given share";
    if (o.get("drift-pct").empty()) {
        points = {{fit.temperature, 1.0}};
        for (const auto& d : fit.drift) points.push_back(d);
        std::sort(points.begin(), points.end());
        if (points.front().first > -39.5 || points.back().first < 124.5)
            throw std::runtime_error("the fit has no DCO points at -40 C and 125 C");
        what = "-40 C to 125 C";
    }
    auto scale_at = [&](double x) {
        double temp = points.front().first + x * (points.back().first - points.front().first);
        size_t k = 1;
        while (k + 1 < points.size() && points[k].first < temp) k++;
        double w = (temp - points[k - 1].first) / (points[k].first - points[k - 1].first);
        return points[k - 1].second + w * (points[k].second - points[k - 1].second);
    };
    const double start_scale = scale_at(0), end_scale = scale_at(1);
    const long ramp_cycles = long(o.number("ramp-us", 1000) / (kRefPeriod * 1e6));
    for (int ratio : ratios(o)) {
        Loop loop(fit, uint32_t(o.number("seed", 1)) + uint32_t(ratio));
        loop.law_scale = start_scale;
        ColdStart c = cold_start(loop, ratio, 5000);
        if (c.lock_cycle < 0) {
            std::printf("N %d: no lock\n", ratio);
            status = 1;
            continue;
        }
        double start_code = loop.code(), low = start_code, high = start_code;
        long unlocked = 0;
        for (long i = 0; i < ramp_cycles + 1000; i++) {
            loop.law_scale = scale_at(std::min(1.0, double(i) / ramp_cycles));
            loop.step();
            unlocked += !loop.lock();
            low = std::min(low, loop.code());
            high = std::max(high, loop.code());
        }
        uint16_t flags = loop.read(1);
        std::printf("N %d: %s (law x%.4f to x%.4f) over %.0f us; code %.2f at lock, from %.2f to %.2f; "
                    "cycles without lock %ld, lock_lost %d, fine_rail %d, state %s\n",
                    ratio, what.c_str(), start_scale, end_scale, ramp_cycles * kRefPeriod * 1e6, start_code, low, high,
                    unlocked, int((flags >> 1) & 1), int((flags >> 3) & 1), kStateNames[loop.state()]);
        if (unlocked || (flags & 0xA)) status = 1;
    }
    return status;
}

// LOCKED ACTIVITY
// Cold start at one ratio, then the logic's signals over locked cycles into a VCD for power
int locked(const Fit& fit, const Options& o) {
    const std::string path = o.get("vcd");
    if (path.empty()) throw std::runtime_error("locked needs --vcd FILE");
    const int ratio = int(o.number("ratio", 15));
    if (ratio < 10 || ratio > 15) throw std::runtime_error("ratios are 10 to 15");
    const long cycles = long(o.number("cycles", 200));
    if (cycles < 1) throw std::runtime_error("--cycles must be positive");
    Loop loop(fit, uint32_t(o.number("seed", 1)) + uint32_t(ratio), true);
    ColdStart c = cold_start(loop, ratio, 5000);
    if (c.lock_cycle < 0) {
        std::printf("N %d: no lock within 100 us, state %s\n", ratio, kStateNames[loop.state()]);
        return 1;
    }
    for (long i = 0; i < long(o.number("settle", 200)); i++) loop.step();
    const double from = loop.ref_time(loop.cycle()) - kRefPeriod / 2;
    loop.open_vcd(path);
    long unlocked = 0;
    for (long i = 0; i < cycles; i++) {
        loop.step();
        unlocked += !loop.lock();
    }
    const double to = loop.ref_time(loop.cycle()) - kRefPeriod / 2;
    loop.close_vcd();
    std::printf("N %d: lock %.2f us, %ld locked cycles from %.0f to %.0f ps in %s (timescale 1 ps, ckr %.0f MHz, "
                "DCO %.1f MHz); cycles without lock %ld\n",
                ratio, c.lock_us(), cycles, from * 1e12, to * 1e12, path.c_str(), kRefHz / 1e6,
                loop.dco_frequency() / 1e6, unlocked);
    return unlocked ? 1 : 0;
}

// COLD START REPORT
int cold(const Fit& fit, const Options& o) {
    int status = 0;
    for (int ratio : ratios(o)) {
        Loop loop(fit, uint32_t(o.number("seed", 1)) + uint32_t(ratio));
        loop.law_scale = o.number("scale", 1);
        std::printf("N %d:", ratio);
        if (!o.get("target-code").empty()) {
            // the target put at this fine code of the band whose centre is nearest to it
            double target = ratio * kRefHz, code = o.number("target-code", 32);
            int band = nearest_band(fit, target);
            loop.law_scale = target / fit.frequency(band, code);
            std::printf(" target at fine %.1f of band %d (law x%.4f),", code, band, loop.law_scale);
        }
        ColdStart c = cold_start(loop, ratio, long(o.number("limit", 5000)));
        for (int s = 0; s < 6; s++) std::printf(" %s %.2f", kStateNames[s], c.cycles[size_t(s)] * kRefPeriod * 1e6);
        if (c.lock_cycle < 0) {
            std::printf(" no lock, status 0x%04x\n", loop.read(1));
            status = 1;
        } else {
            std::printf(" lock %.2f us, band %d, code %.3f, g %.3f\n", c.lock_us(), loop.band(), loop.code(),
                        loop.gain());
        }
    }
    return status;
}

// COLD-START SURVEY
// Cold starts at every ratio from many DCO phases, on the fit's DCO with each
// set of TDC thresholds in a file (a name and eight thresholds in seconds a
// line). The phases come from the seeds 1 to --phases, which set nothing else.
struct SurveySet {
    std::string name;
    std::array<double, 8> thresholds{};
};

std::vector<SurveySet> survey_sets(const std::string& path) {
    std::vector<SurveySet> sets;
    FILE* file = std::fopen(path.c_str(), "r");
    if (!file) throw std::runtime_error("cannot read " + path);
    char line[512];
    int number = 0;
    while (std::fgets(line, sizeof line, file)) {
        number++;
        if (line[0] == '#' || line[0] == '\n') continue;
        SurveySet set;
        char name[128];
        auto& t = set.thresholds;
        if (std::sscanf(line, "%127s %lf %lf %lf %lf %lf %lf %lf %lf", name, &t[0], &t[1], &t[2], &t[3], &t[4], &t[5],
                        &t[6], &t[7]) != 9) {
            std::fclose(file);
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected a name and eight thresholds");
        }
        for (int i = 1; i < 8; i++)
            if (!(t[size_t(i)] > t[size_t(i - 1)])) {
                std::fclose(file);
                throw std::runtime_error(path + ":" + std::to_string(number) + ": thresholds not in rising order");
            }
        set.name = name;
        sets.push_back(set);
    }
    std::fclose(file);
    if (sets.empty()) throw std::runtime_error("no threshold sets in " + path);
    return sets;
}

int survey(const Fit& fit, const Options& o) {
    const std::vector<SurveySet> sets = survey_sets(o.get("thresholds"));
    const int phases = int(o.number("phases", 20));
    const long limit = long(o.number("limit", 5000));
    if (phases < 1) throw std::runtime_error("--phases must be positive");
    double slowest = -1;
    long starts = 0, unlocked = 0, slow = 0;
    std::string slowest_at;
    for (const SurveySet& set : sets) {
        Fit trial = fit;
        trial.thresholds = set.thresholds;
        const auto& t = set.thresholds;
        double set_slowest = -1;
        long set_unlocked = 0, set_slow = 0;
        std::string set_at;
        for (int ratio : ratios(o))
            for (int phase = 1; phase <= phases; phase++) {
                Loop loop(trial, uint32_t(phase));
                ColdStart c = cold_start(loop, ratio, limit);
                starts++;
                std::string at = "N " + std::to_string(ratio) + ", phase " + std::to_string(phase);
                if (c.lock_cycle < 0) {
                    set_unlocked++;
                    std::printf("# %s, %s: no lock in %.0f us, state %s, STATUS 0x%04x\n", set.name.c_str(), at.c_str(),
                                limit * kRefPeriod * 1e6, kStateNames[loop.state()], loop.read(1));
                } else {
                    if (c.lock_us() > kColdLimitUs) set_slow++;
                    if (c.lock_us() > set_slowest) {
                        set_slowest = c.lock_us();
                        set_at = at;
                    }
                }
            }
        std::string slowest_text = "no start locked";
        if (set_slowest > 0) {
            char text[96];
            std::snprintf(text, sizeof text, "slowest lock %.2f us (%s)", set_slowest, set_at.c_str());
            slowest_text = text;
        }
        std::printf("# %s: thresholds %.1f to %.1f ps, mean step %.2f ps, centre code %.2f ps; %s, "
                    "%ld of %zu starts over %.0f us, %ld without lock\n",
                    set.name.c_str(), t[0] * 1e12, t[7] * 1e12, trial.tdc_step() * 1e12, (t[4] - t[3]) * 1e12,
                    slowest_text.c_str(), set_slow, ratios(o).size() * size_t(phases), kColdLimitUs, set_unlocked);
        slow += set_slow;
        unlocked += set_unlocked;
        if (set_slowest > slowest) {
            slowest = set_slowest;
            slowest_at = set.name + ", " + set_at;
        }
    }
    std::printf("# %ld cold starts over %zu TDC sets, %d DCO phases and ratios %s; %ld over %.0f us; slowest at %s\n",
                starts, sets.size(), phases, o.get("ratio", "10-15").c_str(), slow, kColdLimitUs,
                slowest_at.empty() ? "none, no start locked" : slowest_at.c_str());
    if (slowest > 0) std::printf("survey_slowest_lock_us = %.3f\n", slowest);
    std::printf("survey_unlocked_starts = %ld\n", unlocked);
    return 0;
}

// PHASE STEP
// As the transistor loop bench: start in tracking at N = 15 from the
// model's own code for 750 MHz, g preset, lock count 16; the reference is
// then moved so that the second feedback edge after the release is late by
// the step, and the error of every cycle from there is kept.
struct StepRun {
    int band = 0, fine = 0, gain = 32;
    std::vector<double> error_s;
    std::vector<int> count, lock;
};

StepRun step_run(const Fit& fit, const Options& o, double threshold_shift) {
    const int ratio = 15;
    const double target = ratio * kRefHz;
    const double late = o.number("late-ps", 50) * 1e-12;
    Fit shifted = fit;
    shifted.thresholds[size_t(o.number("threshold", 3))] += threshold_shift;

    StepRun r;
    Loop loop(shifted, uint32_t(o.number("seed", 1)));
    double best = INFINITY;
    for (int b = 0; b < fit.bands(); b++) {
        double low = fit.frequency(b, 0), high = fit.frequency(b, 63);
        if (low < target && target < high && std::abs((target - low) / (high - low) - 0.5) < best) {
            best = std::abs((target - low) / (high - low) - 0.5);
            r.band = b;
        }
    }
    if (!std::isfinite(best)) throw std::runtime_error("no band holds 750 MHz");
    if (!o.get("band").empty()) r.band = int(o.number("band", 0));
    if (r.band < 0 || r.band >= fit.bands()) throw std::runtime_error("--band is outside the fitted bands");

    // The bench's own preset (review N3) when given, else the model's code for 750 MHz
    int preset = o.get("fine-code").empty() ? loop.fine_register(r.band, target) : int(o.number("fine-code", 0));
    r.fine = preset + int(std::lround(o.number("preset-shift", 0) * 256));
    if (r.fine <= 0 || r.fine >= (64 << 8)) throw std::runtime_error("the preset fine code is outside the fine range");
    r.gain = int(o.number("gain", 32));
    const int wait = 10;
    loop.write(0, ctrl_word(true, true, true, false, ratio, wait));
    loop.write(6, (16 << 8) | 1);
    loop.write(2, uint16_t(r.band));
    loop.write(3, uint16_t(r.fine));
    loop.write(4, uint16_t(r.gain));
    loop.write(0, ctrl_word(true, true, false, true, ratio, wait));
    long found = loop.run_until(200, [&] { return loop.state() == kTrack && !std::isnan(loop.first_fb_after_release()); });
    if (found < 0) throw std::runtime_error("no feedback edge after the release");
    const long first = loop.cycle();
    const double shift = loop.first_fb_after_release() + kRefPeriod - late - first * kRefPeriod;
    loop.ref_offset = [first, shift](long k) { return k < first ? 0.0 : shift; };
    for (int i = 0; i < int(o.number("cycles", 30)); i++) {
        loop.step();
        bool ok = false;
        double t = loop.fb_time(first + i, &ok);
        if (!ok) throw std::runtime_error("a feedback edge went missing after the step");
        r.error_s.push_back(t - loop.ref_time(first + i));
        r.count.push_back(loop.tdc_count());
        r.lock.push_back(loop.lock());
    }
    return r;
}

int phase_step(const Fit& fit, const Options& o) {
    StepRun r = step_run(fit, o, o.number("threshold-shift-ps", 0) * 1e-12);
    std::printf("# band %d, FINE 0x%04x (%.4f), g %.3f, late %.1f ps\n", r.band, r.fine, r.fine / 256.0, r.gain / 32.0,
                o.number("late-ps", 50));
    std::printf("# cycle error_ps tdc_count lock\n");
    for (size_t i = 0; i < r.error_s.size(); i++)
        std::printf("%zu %.3f %d %d\n", i, r.error_s[i] * 1e12, r.count[i], r.lock[i]);
    return 0;
}

// R6: the step run with one threshold moved against the nominal run, each
// error averaged over the 8 cycles ending at each cycle, peak difference as
// a share of the step
int agreement(const Fit& fit, const Options& o) {
    const double shift = o.number("threshold-shift-ps", 1) * 1e-12;
    StepRun a = step_run(fit, o, 0), b = step_run(fit, o, shift);
    double peak = 0;
    for (size_t i = 7; i < a.error_s.size(); i++) {
        double sa = 0, sb = 0;
        for (size_t j = i - 7; j <= i; j++) {
            sa += a.error_s[j];
            sb += b.error_s[j];
        }
        peak = std::max(peak, std::abs(sa - sb) / 8);
    }
    std::printf("threshold %d moved by %.1f ps: peak difference %.2f ps, agreement %.1f%% of the step\n",
                int(o.number("threshold", 3)), shift * 1e12, peak * 1e12, 100 * peak / (o.number("late-ps", 50) * 1e-12));
    return 0;
}

void usage() {
    std::fprintf(stderr,
                 "usage: zintap_model MODE --fit FIT.json|ideal [options]\n"
                 "  signoff [--ratio 10-15] [--noise noise.json] [--psd table.txt] [--seed S]\n"
                 "  cold    [--ratio 10-15] [--scale X] [--limit CYCLES] [--seed S]\n"
                 "  survey  --thresholds FILE [--ratio 10-15] [--phases 20] [--limit CYCLES]\n"
                 "  step    [--late-ps 50] [--cycles 30] [--preset-shift LSB] [--gain G32]\n"
                 "          [--band B --fine-code FINE]   (the loop bench's preset, FINE with 8 fraction bits)\n"
                 "          [--threshold I --threshold-shift-ps PS]\n"
                 "  agreement [--threshold 3] [--threshold-shift-ps 1]   (R6)\n"
                 "  cold --target-code 16|48 --ratio 10|15                (R2)\n"
                 "  histogram [--ratio 10-15] [--cycles 5000]             (R3)\n"
                 "  search  [--ratio 10-15]                               (R7)\n"
                 "  ramp    [--drift-pct X] [--ramp-us 1000]              (S1)\n"
                 "  locked  --vcd FILE [--ratio 15] [--cycles 200] [--settle 200]   (logic activity)\n");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        usage();
        return 2;
    }
    std::string mode = argv[1];
    Options o;
    for (int i = 2; i < argc; i++) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) {
            usage();
            return 2;
        }
        o.values[key.substr(2)] = argv[++i];
    }
    std::clock_t begin = std::clock();
    int status = 0;
    try {
        if (o.get("fit").empty()) throw std::runtime_error("--fit is required");
        Fit fit = o.get("fit") == "ideal" ? Fit::ideal(ZINTAP_TRK_BITS) : Fit::load(o.get("fit"));
        if (mode == "signoff") status = signoff(fit, o);
        else if (mode == "cold") status = cold(fit, o);
        else if (mode == "survey") status = survey(fit, o);
        else if (mode == "step") status = phase_step(fit, o);
        else if (mode == "agreement") status = agreement(fit, o);
        else if (mode == "histogram") status = histogram(fit, o);
        else if (mode == "search") status = search(fit, o);
        else if (mode == "ramp") status = ramp(fit, o);
        else if (mode == "locked") status = locked(fit, o);
        else {
            usage();
            return 2;
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "zintap_model: %s\n", e.what());
        return 1;
    }
    std::fprintf(stderr, "zintap_model: %.2f s of CPU\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return status;
}
