#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "cli.hpp"

namespace {

int failures = 0;
std::string cases_dir;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::cerr << "FAIL: " << what << '\n';
        ++failures;
    }
}

void near(double actual, double expected, double tolerance, const std::string& what)
{
    char text[200];
    std::snprintf(text, sizeof text, "%s: got %.12g, expected %.12g (+-%.3g)", what.c_str(), actual,
                  expected, tolerance);
    check(std::fabs(actual - expected) <= tolerance, text);
}

// RUNNING ZMEAS
struct Result {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

Result zmeas(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Result result{zmeas::run(arguments, out, err), out.str(), err.str(), {}};
    std::istringstream lines(result.out);
    std::string name;
    std::string equals;
    double value;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

double figure(const Result& result, const std::string& name)
{
    auto it = result.figures.find(name);
    check(it != result.figures.end(), "figure " + name + " printed");
    return it == result.figures.end() ? NAN : it->second;
}

void expect_failure(const std::vector<std::string>& arguments, const std::string& message)
{
    Result result = zmeas(arguments);
    std::string command;
    for (const auto& word : arguments)
        command += " " + word;
    check(result.status == 2, "exit 2 from zmeas" + command);
    check(result.out.empty(), "nothing on stdout from zmeas" + command);
    check(result.err.find(message) != std::string::npos,
          "stderr of zmeas" + command + " mentions '" + message + "', got: " + result.err);
}

// WAVEFORMS
// Piecewise-linear signal. A digital edge at t crosses mid-supply exactly at t.
struct Wave {
    std::vector<std::pair<double, double>> points;

    double at(double t) const
    {
        if (t <= points.front().first)
            return points.front().second;
        for (std::size_t i = 1; i < points.size(); ++i)
            if (t <= points[i].first) {
                auto [t0, v0] = points[i - 1];
                auto [t1, v1] = points[i];
                return t1 == t0 ? v1 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        return points.back().second;
    }
};

constexpr double vdd = 1.8;
constexpr double mid = 0.9;
constexpr double ramp = 40e-12;

Wave digital(bool initial, const std::vector<std::pair<double, bool>>& transitions, double stop)
{
    Wave wave;
    double level = initial ? vdd : 0;
    wave.points.push_back({0, level});
    for (auto [t, high] : transitions) {
        double next = high ? vdd : 0;
        if (next == level)
            continue;
        wave.points.push_back({t - ramp / 2, level});
        wave.points.push_back({t + ramp / 2, next});
        level = next;
    }
    wave.points.push_back({stop, level});
    return wave;
}

Wave clock(const std::vector<double>& rising, double high_time, double stop)
{
    std::vector<std::pair<double, bool>> transitions;
    for (double t : rising) {
        transitions.push_back({t, true});
        transitions.push_back({t + high_time, false});
    }
    return digital(false, transitions, stop);
}

// Writes the waves on the union of their breakpoints (plus any extra times)
// in ngspice wrdata layout.
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<Wave>& waves, std::vector<double> times = {})
{
    for (const auto& wave : waves)
        for (auto [t, v] : wave.points)
            times.push_back(t);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    std::ofstream file(path);
    file << ' ' << "time";
    for (const auto& name : names)
        file << "                " << name;
    file << " \n";
    char text[40];
    for (double t : times) {
        std::snprintf(text, sizeof text, " %.12e ", t);
        file << text;
        for (const auto& wave : waves) {
            std::snprintf(text, sizeof text, " %.12e ", wave.at(t));
            file << text;
        }
        file << '\n';
    }
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

// EDGES AND PERIOD
void edges_rising_and_falling()
{
    // 30% duty, so a swapped edge shows up as a 0.3 ns shift
    std::vector<double> rising = {1.0e-9, 2.5e-9, 4.0e-9, 5.5e-9};
    write_table("edges.txt", {"v(clk)"}, {clock(rising, 0.45e-9, 7e-9)});

    Result up = zmeas({"edges", "edges.txt", "v(clk)", "--level", "0.9"});
    check(up.status == 0, "edges exits 0");
    std::istringstream lines(up.out);
    std::vector<double> found;
    for (double t; lines >> t;)
        found.push_back(t);
    check(found.size() == 4, "four rising edges");
    for (std::size_t k = 0; k < std::min<std::size_t>(found.size(), 4); ++k)
        near(found[k], rising[k], 1e-15, "rising edge " + std::to_string(k));

    Result down = zmeas({"edges", "edges.txt", "v(clk)", "--level", "0.9", "--falling"});
    std::istringstream falling(down.out);
    found.clear();
    for (double t; falling >> t;)
        found.push_back(t);
    check(found.size() == 4, "four falling edges");
    for (std::size_t k = 0; k < std::min<std::size_t>(found.size(), 4); ++k)
        near(found[k], rising[k] + 0.45e-9, 1e-15, "falling edge " + std::to_string(k));
}

void edges_level_and_window()
{
    // Off-centre level on a 40 ps ramp moves the crossing by 10 ps
    write_table("edges_window.txt", {"v(clk)"}, {clock({1e-9, 3e-9, 5e-9}, 1e-9, 7e-9)});
    Result result = zmeas({"edges", "edges_window.txt", "v(clk)", "--level", "1.35", "--from",
                           "2e-9", "--to", "4e-9"});
    check(result.status == 0, "windowed edges exit 0");
    near(std::stod(result.out), 3e-9 + 10e-12, 1e-16, "edge at level 1.35 V");
    check(std::count(result.out.begin(), result.out.end(), '\n') == 1, "one edge in the window");
}

void period_least_squares()
{
    // One early edge: a least-squares fit moves the period by 4 ps * 4 / 60,
    // the end-point difference would move it by 4 ps / 8.
    double period = 1.6e-9;
    std::vector<double> rising;
    for (int k = 0; k < 9; ++k)
        rising.push_back(1e-9 + k * period + (k == 0 ? 4e-12 : 0));
    write_table("period.txt", {"v(out)"}, {clock(rising, 0.5e-9, 16e-9)});

    Result result = zmeas({"period", "period.txt", "v(out)", "--level", "0.9"});
    check(result.status == 0, "period exits 0");
    double expected = period - 4e-12 * 4 / 60;
    near(figure(result, "period_s"), expected, 1e-16, "least-squares period");
    near(figure(result, "freq_hz"), 1 / expected, 1, "frequency");
    near(figure(result, "edges"), 9, 0, "rising edges counted");
}

void period_window_and_min_edges()
{
    std::vector<double> rising = {1e-9, 3e-9, 5e-9, 7e-9, 9e-9};
    write_table("period_window.txt", {"v(out)"}, {clock(rising, 1e-9, 11e-9)});

    Result window = zmeas(
        {"period", "period_window.txt", "v(out)", "--level", "0.9", "--from", "2e-9", "--to", "8e-9"});
    near(figure(window, "edges"), 3, 0, "edges inside --from/--to");
    near(figure(window, "period_s"), 2e-9, 1e-17, "windowed period");

    expect_failure({"period", "period_window.txt", "v(out)", "--level", "0.9", "--from", "4e-9",
                    "--to", "8e-9"},
                   "too few rising edges");
    Result two = zmeas({"period", "period_window.txt", "v(out)", "--level", "0.9", "--from", "4e-9",
                        "--to", "8e-9", "--min-edges", "2"});
    near(figure(two, "period_s"), 2e-9, 1e-17, "period from two edges with --min-edges 2");
    expect_failure({"period", "period_window.txt", "v(out)", "--level", "0.9", "--min-edges", "6"},
                   "too few rising edges");
}

void period_dense_sine()
{
    // 700 MHz sine with 200 points a cycle, as a bench would write it
    const double pi = std::acos(-1.0);
    double freq = 700e6;
    Wave wave;
    for (int i = 0; i <= 200 * 20; ++i) {
        double t = i / (200 * freq);
        wave.points.push_back({t, mid + mid * std::sin(2 * pi * freq * t + 0.3)});
    }
    write_table("period_sine.txt", {"v(out)"}, {wave});
    Result result = zmeas({"period", "period_sine.txt", "v(out)", "--level", "0.9"});
    near(figure(result, "freq_hz"), freq, 1, "sine frequency");
    near(figure(result, "edges"), 20, 0, "one rising crossing a cycle");
}

void period_stopped_clock()
{
    // Four edges of a 750 MHz clock in a 200 ns window: the fit alone would give 750 MHz
    std::string stopped = cases_dir + "/clock_stopped.txt";
    expect_failure({"period", stopped, "v(out)", "--level", "0.9", "--from", "0", "--to", "200e-9"},
                   "the clock stops");
    expect_failure({"period", stopped, "v(out)", "--level", "0.9"}, "the clock stops");
    Result start = zmeas({"period", stopped, "v(out)", "--level", "0.9", "--to", "5.5e-9"});
    check(start.status == 0, "period over the running part exits 0: " + start.err);
    near(figure(start, "freq_hz"), 750e6, 1, "frequency over the running part");

    // A clock that pauses for 30 ns, and one that starts 20 ns into the window
    double period = 1 / 750e6;
    std::vector<double> paused;
    std::vector<double> late;
    for (double t = 1e-9; t < 99e-9; t += period) {
        if (t < 40e-9 || t > 70e-9)
            paused.push_back(t);
        if (t > 20e-9)
            late.push_back(t);
    }
    write_table("period_paused.txt", {"v(out)"}, {clock(paused, period / 2, 100e-9)});
    expect_failure({"period", "period_paused.txt", "v(out)", "--level", "0.9"}, "no rising edge for");
    write_table("period_late.txt", {"v(out)"}, {clock(late, period / 2, 100e-9)});
    expect_failure({"period", "period_late.txt", "v(out)", "--level", "0.9", "--from", "0"},
                   "the clock starts late");
    expect_failure({"period", "period_late.txt", "v(out)", "--level", "0.9", "--from", "20e-9", "--to",
                    "101e-9"},
                   "after the data");
}

void table_ngspice_format()
{
    std::string path = cases_dir + "/wrdata_pulse.txt";
    Result in = zmeas({"period", path, "v(in)", "--level", "0.9"});
    near(figure(in, "period_s"), 2e-9, 1e-18, "period of v(in)");
    near(figure(in, "edges"), 4, 0, "edges of v(in)");

    // v(out) is v(in) inverted, so it rises as v(in) falls
    Result out = zmeas({"edges", path, "v(out)", "--level", "0.9"});
    check(out.out == "2.05e-09\n4.05e-09\n6.05e-09\n8.05e-09\n", "rising edges of v(out), got " + out.out);
}

// BANDS
std::string band_lines(const std::vector<std::pair<double, double>>& ranges)
{
    std::string text;
    for (std::size_t band = 0; band < ranges.size(); ++band) {
        text += std::to_string(band) + " 0 " + number(ranges[band].first) + "\n";
        text += std::to_string(band) + " 63 " + number(ranges[band].second) + "\n";
    }
    return text;
}

void bands_nominal()
{
    Result result = zmeas({"bands", cases_dir + "/bands_nominal.txt"});
    check(result.status == 0, "bands exits 0");
    near(figure(result, "f_low_mhz"), 464, 1e-9, "f_low_mhz (band 2 is the first to reach 500)");
    near(figure(result, "f_high_mhz"), 370 + 47 * 15 + 61, 1e-9, "f_high_mhz");
    near(figure(result, "overlap_pct"), (61.0 - 47) / 61 * 100, 1e-7, "overlap_pct");
    near(figure(result, "band_step_mhz"), 47, 1e-9, "band_step_mhz");
    near(figure(result, "fine_step_mhz"), 61.0 / 63, 1e-9, "fine_step_mhz");
}

void bands_least_overlap_both_orders()
{
    // Six 60 MHz bands from 480 MHz, where one pair overlaps by 6 MHz (10%), another by 3 MHz
    // (5%) and the rest by 15 MHz (25%). The 440..482 MHz band below overlaps by 4.8% under 500 MHz,
    // so its small overlap must be ignored.
    auto build = [](double first_overlap, double second_overlap) {
        std::vector<std::pair<double, double>> ranges = {{440e6, 482e6}};
        double low = 480e6;
        for (int band = 0; band < 6; ++band) {
            ranges.push_back({low, low + 60e6});
            double overlap = band == 1 ? first_overlap : band == 3 ? second_overlap : 15e6;
            low += 60e6 - overlap;
        }
        return ranges;
    };

    write_text("bands_order_a.txt", band_lines(build(6e6, 3e6)));
    write_text("bands_order_b.txt", band_lines(build(3e6, 6e6)));
    Result a = zmeas({"bands", "bands_order_a.txt"});
    Result b = zmeas({"bands", "bands_order_b.txt"});
    near(figure(a, "overlap_pct"), 5, 1e-9, "least overlap, smaller pair second");
    near(figure(b, "overlap_pct"), 5, 1e-9, "least overlap, smaller pair first");
    near(figure(a, "f_low_mhz"), 480, 1e-9, "f_low_mhz from the first band reaching 500");
}

void bands_gap_and_narrow_band()
{
    // A 4 MHz gap at 600 MHz between a 60 MHz band and a 40 MHz band: -10% of the narrower
    std::vector<std::pair<double, double>> ranges = {
        {450e6, 510e6}, {500e6, 560e6}, {550e6, 598e6}, {602e6, 642e6}, {630e6, 760e6}};
    write_text("bands_gap.txt", band_lines(ranges));
    Result result = zmeas({"bands", "bands_gap.txt"});
    near(figure(result, "overlap_pct"), -4.0 / 40 * 100, 1e-9, "gap as negative overlap");
    near(figure(result, "f_high_mhz"), 760, 1e-9, "f_high_mhz");
    near(figure(result, "band_step_mhz"), (630.0 - 450) / 4, 1e-9, "band_step_mhz");
}

void bands_band_order_from_frequency()
{
    // Listed out of order and with band numbers that do not follow frequency
    std::string text = "3 63 6.6e8\n0 0 5.6e8\n3 0 6.0e8\n1 0 4.6e8\n0 63 6.2e8\n1 63 5.2e8\n";
    write_text("bands_shuffled.txt", text);
    Result result = zmeas({"bands", "bands_shuffled.txt"});
    near(figure(result, "overlap_pct"), (520.0 - 560) / 60 * 100, 1e-6, "gap between 1 and 0");
    near(figure(result, "f_low_mhz"), 460, 1e-9, "f_low_mhz");
    near(figure(result, "f_high_mhz"), 660, 1e-9, "f_high_mhz");
}

void bands_errors()
{
    write_text("bands_nonmonotonic.txt", band_lines({{480e6, 540e6}, {560e6, 530e6}, {520e6, 800e6}}));
    expect_failure({"bands", "bands_nonmonotonic.txt"}, "non-monotonic");

    write_text("bands_missing.txt", "0 0 4.8e8\n0 63 5.4e8\n1 0 5.2e8\n");
    expect_failure({"bands", "bands_missing.txt"}, "lacks fine 0 or fine 63");

    write_text("bands_low.txt", band_lines({{380e6, 440e6}, {420e6, 490e6}}));
    expect_failure({"bands", "bands_low.txt"}, "no band reaches 500");

    write_text("bands_garbled.txt", "0 0 4.8e8\n0 63 5,4e8\n");
    expect_failure({"bands", "bands_garbled.txt"}, "cannot read number '5,4e8'");

    write_text("bands_fine.txt", "0 0 4.8e8\n0 31 5.1e8\n0 63 5.4e8\n");
    expect_failure({"bands", "bands_fine.txt"}, "fine 31");
}

// TDC
std::string tdc_lines(const std::vector<double>& thresholds)
{
    std::string text;
    for (std::size_t i = 0; i < thresholds.size(); ++i)
        text += std::to_string(i) + " " + number(thresholds[i]) + "\n";
    return text;
}

void tdc_nominal()
{
    // Widths 12 18 6 12 12 8 16 ps
    Result result = zmeas({"tdc", cases_dir + "/tdc_nominal.txt"});
    check(result.status == 0, "tdc exits 0");
    near(figure(result, "step_ps"), 12, 1e-9, "step_ps");
    near(figure(result, "missing_codes"), 0, 0, "missing_codes");
    near(figure(result, "dnl_max_lsb"), 0.5, 1e-9, "dnl_max_lsb");
    near(figure(result, "offset_ps"), 0.25, 1e-9, "offset_ps");
}

void tdc_worst_dnl_both_orders()
{
    // Widths in LSB with one +0.6 and one -0.3 code, in both orders, ending on 7 LSB
    std::vector<double> widths = {1, 1.6, 1, 1, 1, 0.7, 0.7};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::reverse(widths.begin(), widths.end());
        std::vector<double> thresholds = {-40e-12};
        for (double width : widths)
            thresholds.push_back(thresholds.back() + width * 10e-12);
        write_text("tdc_order.txt", tdc_lines(thresholds));
        Result result = zmeas({"tdc", "tdc_order.txt"});
        std::string label = order == 0 ? " (wide code first)" : " (wide code last)";
        near(figure(result, "step_ps"), 10, 1e-9, "step_ps" + label);
        near(figure(result, "dnl_max_lsb"), 0.6, 1e-9, "dnl_max_lsb" + label);
    }
}

void tdc_missing_codes()
{
    // Threshold 4 below threshold 3 and threshold 6 equal to 5: two missing codes
    std::vector<double> thresholds = {-42e-12, -30e-12, -18e-12, -2e-12, -4e-12, 18e-12, 18e-12, 42e-12};
    write_text("tdc_missing.txt", tdc_lines(thresholds));
    Result result = zmeas({"tdc", "tdc_missing.txt"});
    near(figure(result, "missing_codes"), 2, 0, "missing_codes");
    near(figure(result, "dnl_max_lsb"), 14.0 / 12, 1e-9, "dnl_max_lsb of the -2 ps code");
    near(figure(result, "offset_ps"), (-42 - 30 - 18 - 2 - 4 + 18 + 18 + 42) / 8.0, 1e-9, "offset_ps");

    // Reversed thresholds: negative step, every code missing
    std::reverse(thresholds.begin(), thresholds.end());
    write_text("tdc_reversed.txt", tdc_lines(thresholds));
    Result reversed = zmeas({"tdc", "tdc_reversed.txt"});
    near(figure(reversed, "step_ps"), -12, 1e-9, "step_ps of reversed thresholds");
    near(figure(reversed, "missing_codes"), 6, 0, "missing_codes of reversed thresholds");
}

void tdc_errors()
{
    write_text("tdc_seven.txt", tdc_lines({-42e-12, -30e-12, -18e-12, -6e-12, 6e-12, 18e-12, 30e-12}));
    expect_failure({"tdc", "tdc_seven.txt"}, "expected 8");
    write_text("tdc_twice.txt", "0 -4e-11\n1 -3e-11\n2 -2e-11\n3 -1e-11\n3 0\n5 1e-11\n6 2e-11\n7 3e-11\n");
    expect_failure({"tdc", "tdc_twice.txt"}, "given twice");
    expect_failure({"tdc", "no_such_tdc.txt"}, "cannot open");
}

// TIE
void tie_known_pattern()
{
    // Deviations +5 -1 +2 -6 0 ps (mean 0): pp 11 ps, rms sqrt(66/5) ps; then reversed
    std::vector<double> deviation = {5e-12, -1e-12, 2e-12, -6e-12, 0};
    double period = 1.5e-9;
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::reverse(deviation.begin(), deviation.end());
        std::vector<double> rising;
        for (int k = 0; k < 5; ++k)
            rising.push_back(2e-9 + k * period + 0.37e-9 + deviation[static_cast<std::size_t>(k)]);
        // An edge before and after the window must be left out
        rising.insert(rising.begin(), 0.5e-9);
        rising.push_back(rising.back() + period);
        write_table("tie.txt", {"v(out)"}, {clock(rising, 0.6e-9, 14e-9)});

        Result result = zmeas({"tie", "tie.txt", "v(out)", "--level", "0.9", "--from", "2e-9", "--to",
                               number(2e-9 + 4.5 * period + 0.37e-9), "--period", number(period)});
        std::string label = order == 0 ? " (forward)" : " (reversed)";
        check(result.status == 0, "tie exits 0" + label + ": " + result.err);
        near(figure(result, "tie_pp_ps"), 11, 1e-6, "tie_pp_ps" + label);
        near(figure(result, "tie_rms_ps"), std::sqrt(66.0 / 5), 1e-6, "tie_rms_ps" + label);
        near(figure(result, "edges"), 5, 0, "edges" + label);
    }
}

void tie_period_mismatch()
{
    // A clean 1.5 ns clock against an ideal 1.501 ns one: a 1 ps/edge ramp over 7 edges
    std::vector<double> rising;
    for (int k = 0; k < 7; ++k)
        rising.push_back(1e-9 + k * 1.5e-9);
    write_table("tie_ramp.txt", {"v(out)"}, {clock(rising, 0.7e-9, 12e-9)});
    Result result = zmeas({"tie", "tie_ramp.txt", "v(out)", "--level", "0.9", "--from", "0", "--to",
                           "12e-9", "--period", "1.501e-9"});
    near(figure(result, "tie_pp_ps"), 6, 1e-6, "tie_pp_ps of a period error");
    near(figure(result, "tie_rms_ps"), 2, 1e-6, "tie_rms_ps of a period error");

    expect_failure({"tie", "tie_ramp.txt", "v(out)", "--level", "0.9", "--from", "0", "--to", "3e-9",
                    "--period", "1.5e-9"},
                   "too few rising edges");
    expect_failure({"tie", "tie_ramp.txt", "v(out)", "--level", "0.9", "--to", "12e-9", "--period",
                    "1.5e-9"},
                   "--from is required");
}

void tie_stopped_clock()
{
    std::string stopped = cases_dir + "/clock_stopped.txt";
    expect_failure({"tie", stopped, "v(out)", "--level", "0.9", "--from", "0", "--to", "200e-9",
                    "--period", number(1 / 750e6)},
                   "the clock stops");

    // Twice the nominal frequency passes the gap checks but not the edge count
    std::vector<double> rising;
    for (int k = 0; k < 60; ++k)
        rising.push_back(1e-9 + k * 1e-9);
    write_table("tie_double.txt", {"v(out)"}, {clock(rising, 0.5e-9, 62e-9)});
    expect_failure({"tie", "tie_double.txt", "v(out)", "--level", "0.9", "--from", "0", "--to", "60e-9",
                    "--period", "2e-9"},
                   "implies 30");
}

// POWER
void power_mean()
{
    // 1.8 V supply, source current -1 mA for 1 ns then -3 mA for 3 ns
    Wave supply{{{0, 1.8}, {4e-9, 1.8}}};
    Wave current{{{0, -1e-3}, {1e-9, -1e-3}, {1e-9 + 1e-15, -3e-3}, {4e-9, -3e-3}}};
    write_table("power.txt", {"v(vdd)", "i(vdd)"}, {supply, current});

    Result whole = zmeas({"power", "power.txt", "v(vdd)", "i(vdd)", "--from", "0", "--to", "4e-9"});
    near(figure(whole, "power_mw"), 1.8 * 2.5, 1e-5, "power over the whole run");
    Result part = zmeas({"power", "power.txt", "v(vdd)", "i(vdd)", "--from", "0.5e-9", "--to", "2e-9"});
    near(figure(part, "power_mw"), 1.8 * (0.5 * 1 + 1 * 3) / 1.5, 1e-5, "power over part of the run");

    // Sink current: negative power must fail
    Wave sink{{{0, 1e-3}, {4e-9, 1e-3}}};
    write_table("power_sink.txt", {"v(vdd)", "i(vdd)"}, {supply, sink});
    expect_failure({"power", "power_sink.txt", "v(vdd)", "i(vdd)", "--from", "0", "--to", "4e-9"},
                   "negative");
    expect_failure({"power", "power.txt", "v(vdd)", "i(vdd)", "--from", "0", "--to", "5e-9"},
                   "outside the data");
}

// LOOP
struct LoopCase {
    int cycles = 40;
    int ratio = 12;
    double fref = 50e6;
    double out_scale = 1;    // output period over Tref/N
    int lock_at = 20;        // flag rises in this cycle
    int flag_drop_at = -1;   // flag falls in this cycle
    int odd_code_at = -1;    // code 6 in this cycle
    int out_stop_at = -1;    // output clock held low from this cycle
    int fb_stop_at = -1;     // no feedback edge from this cycle
};

double loop_error(int k) { return (k % 5 - 2) * 7e-12 + (k < 10 ? 150e-12 : 0); }
int loop_code(int k) { return k < 10 ? 8 : 3 + k % 3; }

void write_loop(const std::string& path, const LoopCase& loop)
{
    double tref = 1 / loop.fref;
    double start = 5e-9;
    double stop = start + loop.cycles * tref + 3e-9;

    std::vector<double> ref;
    std::vector<double> fb;
    std::vector<std::pair<double, bool>> flag;
    std::vector<std::vector<std::pair<double, bool>>> q(8);
    for (int k = 0; k < loop.cycles; ++k) {
        double t = start + k * tref;
        ref.push_back(t);
        if (loop.fb_stop_at < 0 || k < loop.fb_stop_at)
            fb.push_back(t + loop_error(k));
        double update = t + tref / 2 + 1e-9;   // 1 ns after ckr rises
        if (k == loop.lock_at)
            flag.push_back({update, true});
        if (k == loop.flag_drop_at)
            flag.push_back({update, false});
        int code = k == loop.odd_code_at ? 6 : loop_code(k);
        for (int bit = 0; bit < 8; ++bit)
            q[static_cast<std::size_t>(bit)].push_back({update, bit < code});
    }
    ref.push_back(start + loop.cycles * tref);

    std::vector<double> out;
    double out_period = tref / loop.ratio * loop.out_scale;
    double out_stop = loop.out_stop_at < 0 ? stop - out_period : start + loop.out_stop_at * tref;
    for (double t = start + 0.2e-9; t < out_stop; t += out_period)
        out.push_back(t);

    std::vector<Wave> waves = {clock(ref, tref / 2, stop), clock(fb, 4e-9, stop),
                               digital(true, {}, stop), clock(out, out_period / 2, stop),
                               digital(false, flag, stop)};
    std::vector<std::pair<double, bool>> ckr;
    for (double t : ref) {
        ckr.push_back({t, false});
        ckr.push_back({t + tref / 2, true});
    }
    waves[2] = digital(true, ckr, stop);
    for (const auto& bit : q)
        waves.push_back(digital(false, bit, stop));
    write_table(path, {"v(ref)", "v(fb)", "v(ckr)", "v(out)", "v(lock)", "v(q0)", "v(q1)", "v(q2)",
                       "v(q3)", "v(q4)", "v(q5)", "v(q6)", "v(q7)"},
                waves);
}

std::vector<std::string> loop_command(const std::string& path)
{
    return {"loop", path, "--ref", "v(ref)", "--fb", "v(fb)", "--ckr", "v(ckr)", "--out", "v(out)",
            "--flag", "v(lock)", "--q", "v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6),v(q7)",
            "--level", "0.9", "--ratio", "12", "--fref", "50e6"};
}

void loop_locked()
{
    write_loop("loop.txt", LoopCase{});
    Result result = zmeas(loop_command("loop.txt"));
    check(result.status == 0, "loop exits 0: " + result.err);
    near(figure(result, "locked"), 1, 0, "locked");
    near(figure(result, "lock_cycle"), 20, 0, "lock_cycle");
    near(figure(result, "period_error_pct"), 0, 1e-6, "period_error_pct");
    near(figure(result, "code_min"), 3, 0, "code_min");
    near(figure(result, "code_max"), 5, 0, "code_max");

    std::ifstream csv("loop.txt.cycles.csv");
    std::string line;
    std::getline(csv, line);
    check(line == "cycle,t_ref_s,error_ps,code,flag", "cycle table header, got " + line);
    std::vector<std::string> rows;
    while (std::getline(csv, line))
        rows.push_back(line);
    check(rows.size() == 40, "one row a reference cycle, got " + std::to_string(rows.size()));
    for (int k : {3, 12, 21}) {
        if (rows.size() <= static_cast<std::size_t>(k))
            break;
        int cycle = -1;
        int code = -1;
        int flag = -1;
        double t_ref = 0;
        double error = 0;
        std::sscanf(rows[static_cast<std::size_t>(k)].c_str(), "%d,%lf,%lf,%d,%d", &cycle, &t_ref,
                    &error, &code, &flag);
        std::string label = " of cycle " + std::to_string(k);
        near(cycle, k, 0, "index" + label);
        near(t_ref, 5e-9 + k * 20e-9, 1e-15, "t_ref_s" + label);
        near(error, loop_error(k) * 1e12, 1e-3, "error_ps" + label);
        near(code, loop_code(k), 0, "code" + label);
        near(flag, k >= 20 ? 1 : 0, 0, "flag" + label);
    }
}

void loop_from()
{
    write_loop("loop_from.txt", LoopCase{});
    auto command = loop_command("loop_from.txt");
    command.insert(command.end(), {"--from", "304e-9"});
    Result result = zmeas(command);
    check(result.status == 0, "loop --from exits 0: " + result.err);
    near(figure(result, "locked"), 1, 0, "locked");
    near(figure(result, "lock_cycle"), 5, 0, "lock_cycle counted from cycle 15");

    std::ifstream csv("loop_from.txt.cycles.csv");
    std::string line;
    std::getline(csv, line);
    int rows = 0;
    double first = 0;
    while (std::getline(csv, line)) {
        if (rows == 0)
            std::sscanf(line.c_str(), "%*d,%lf", &first);
        ++rows;
    }
    near(rows, 25, 0, "rows from cycle 15 on");
    near(first, 5e-9 + 15 * 20e-9, 1e-15, "first t_ref_s");
}

void loop_not_locked()
{
    LoopCase slow;
    slow.out_scale = 1.003;
    write_loop("loop_slow.txt", slow);
    Result result = zmeas(loop_command("loop_slow.txt"));
    near(figure(result, "locked"), 0, 0, "locked with a 0.3% period error");
    near(figure(result, "period_error_pct"), 0.3, 0.01, "period_error_pct");

    LoopCase fast;
    fast.out_scale = 0.9995;
    write_loop("loop_fast.txt", fast);
    Result close = zmeas(loop_command("loop_fast.txt"));
    near(figure(close, "locked"), 1, 0, "locked with a -0.05% period error");
    near(figure(close, "period_error_pct"), -0.05, 0.01, "period_error_pct, fast");

    LoopCase dropped;
    dropped.flag_drop_at = 39;
    write_loop("loop_drop.txt", dropped);
    Result drop = zmeas(loop_command("loop_drop.txt"));
    near(figure(drop, "locked"), 0, 0, "locked after the flag fell");
    near(figure(drop, "lock_cycle"), -1, 0, "lock_cycle after the flag fell");

    LoopCase odd;
    odd.odd_code_at = 33;
    write_loop("loop_code.txt", odd);
    Result code = zmeas(loop_command("loop_code.txt"));
    near(figure(code, "locked"), 0, 0, "locked with code 6 in the window");
    near(figure(code, "code_max"), 6, 0, "code_max");

    auto short_window = loop_command("loop_code.txt");
    short_window.insert(short_window.end(), {"--window", "5"});
    Result five = zmeas(short_window);
    near(figure(five, "locked"), 1, 0, "locked over the last 5 cycles");
    near(figure(five, "code_min"), 3, 0, "code_min over the last 5 cycles");

    auto long_window = loop_command("loop.txt");
    long_window.insert(long_window.end(), {"--window", "41"});
    expect_failure(long_window, "too few reference cycles");
    auto seven = loop_command("loop.txt");
    seven[13] = "v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6)";
    expect_failure(seven, "--q needs 8 columns");
}

void loop_output_stopped()
{
    // The logic turns the output off on loss of lock: a result, printed as not locked
    LoopCase stopped;
    stopped.out_stop_at = 35;
    write_loop("loop_stopped.txt", stopped);
    Result result = zmeas(loop_command("loop_stopped.txt"));
    check(result.status == 0, "loop with a stopped output exits 0: " + result.err);
    near(figure(result, "locked"), 0, 0, "locked with a stopped output");
    near(figure(result, "lock_cycle"), 20, 0, "lock_cycle with a stopped output");
    near(figure(result, "out_edges"), 5 * 12, 0, "out_edges up to the stop");
    check(result.figures.count("period_error_pct") == 0, "no period error from a stopped output");
    check(result.err.find("the clock stops") != std::string::npos,
          "stderr says the output clock stops, got: " + result.err);

    LoopCase dead;
    dead.out_stop_at = 0;
    dead.fb_stop_at = 25;
    write_loop("loop_dead.txt", dead);
    Result none = zmeas(loop_command("loop_dead.txt"));
    check(none.status == 0, "loop without output and feedback exits 0: " + none.err);
    near(figure(none, "locked"), 0, 0, "locked without an output clock");
    near(figure(none, "out_edges"), 0, 0, "out_edges without an output clock");

    std::ifstream csv("loop_dead.txt.cycles.csv");
    std::string line;
    std::getline(csv, line);
    std::vector<std::string> rows;
    while (std::getline(csv, line))
        rows.push_back(line);
    check(rows.size() == 40, "one row a cycle without feedback, got " + std::to_string(rows.size()));
    if (rows.size() == 40) {
        check(rows[24].find(",nan,") == std::string::npos, "cycle 24 has its error: " + rows[24]);
        check(rows[30].find(",nan,") != std::string::npos, "cycle 30 has no error: " + rows[30]);
    }

    // Running, but at 10% off: the edge count fails the output check
    LoopCase slow;
    slow.out_scale = 1.1;
    write_loop("loop_slow_out.txt", slow);
    Result off = zmeas(loop_command("loop_slow_out.txt"));
    near(figure(off, "locked"), 0, 0, "locked with the output 10% slow");
    check(off.err.find("implies 120") != std::string::npos, "stderr gives the implied count: " + off.err);
}

// INPUT ERRORS
void input_errors()
{
    std::string pulse = cases_dir + "/wrdata_pulse.txt";
    expect_failure({"period", "no_such_file.txt", "v(in)", "--level", "0.9"}, "cannot open no_such_file.txt");
    expect_failure({"period", pulse, "v(clk)", "--level", "0.9"}, "no column 'v(clk)'");
    expect_failure({"edges", cases_dir + "/wrdata_garbled.txt", "v(in)", "--level", "0.9"},
                   "line 5: cannot read number '1.8e+0O'");
    expect_failure({"edges", pulse, "v(in)", "--level", "2.5"}, "no crossing");
    expect_failure({"period", pulse, "v(in)"}, "--level is required");
    expect_failure({"period", pulse, "v(in)", "--level"}, "--level needs a value");
    expect_failure({"period", pulse, "v(in)", "--level", "0.9V"}, "cannot read number '0.9V'");
    expect_failure({"period", pulse, "v(in)", "--level", "0.9", "--rising"}, "unknown option --rising");
    expect_failure({"period", pulse, "--level", "0.9"}, "expected 2");
    expect_failure({"jitter", pulse}, "unknown command 'jitter'");

    write_text("no_header.txt", " 0.0e+00 0.0e+00\n 1.0e-09 1.8e+00\n");
    expect_failure({"period", "no_header.txt", "v(in)", "--level", "0.9"}, "wr_vecnames");
    write_text("repeated_scale.txt", " time v(a) time v(b)\n 0 0 0 0\n 1e-9 1 1e-9 1\n");
    expect_failure({"period", "repeated_scale.txt", "v(a)", "--level", "0.9"}, "wr_singlescale");
    write_text("ragged.txt", " time v(a)\n 0 0\n 1e-9 1.8 0\n");
    expect_failure({"period", "ragged.txt", "v(a)", "--level", "0.9"}, "3 values for 2 columns");
    write_text("backwards.txt", " time v(a)\n 0 0\n 2e-9 1.8\n 1e-9 0\n");
    expect_failure({"period", "backwards.txt", "v(a)", "--level", "0.9"}, "time goes backwards");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests = {
        {"edges_rising_and_falling", edges_rising_and_falling},
        {"edges_level_and_window", edges_level_and_window},
        {"period_least_squares", period_least_squares},
        {"period_window_and_min_edges", period_window_and_min_edges},
        {"period_dense_sine", period_dense_sine},
        {"period_stopped_clock", period_stopped_clock},
        {"table_ngspice_format", table_ngspice_format},
        {"bands_nominal", bands_nominal},
        {"bands_least_overlap_both_orders", bands_least_overlap_both_orders},
        {"bands_gap_and_narrow_band", bands_gap_and_narrow_band},
        {"bands_band_order_from_frequency", bands_band_order_from_frequency},
        {"bands_errors", bands_errors},
        {"tdc_nominal", tdc_nominal},
        {"tdc_worst_dnl_both_orders", tdc_worst_dnl_both_orders},
        {"tdc_missing_codes", tdc_missing_codes},
        {"tdc_errors", tdc_errors},
        {"tie_known_pattern", tie_known_pattern},
        {"tie_period_mismatch", tie_period_mismatch},
        {"tie_stopped_clock", tie_stopped_clock},
        {"power_mean", power_mean},
        {"loop_locked", loop_locked},
        {"loop_from", loop_from},
        {"loop_not_locked", loop_not_locked},
        {"loop_output_stopped", loop_output_stopped},
        {"input_errors", input_errors},
    };

    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& [name, test] : tests)
            std::cout << name << '\n';
        return 0;
    }
    if (argc != 3 || !tests.count(argv[1])) {
        std::cerr << "usage: meas_tests TEST CASES_DIR | --list\n";
        return 2;
    }
    cases_dir = argv[2];
    tests.at(argv[1])();
    return failures == 0 ? 0 : 1;
}
