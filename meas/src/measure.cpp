#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>

#include "table.hpp"

namespace zmeas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising, double from, double to)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1];
        double after = value[i];
        bool hit = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (!hit)
            continue;
        double t = time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before);
        if (t >= from && t <= to)
            edges.push_back(t);
    }
    return edges;
}

double fit_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw Error("fewer than two edges for a period");

    // Offsets from the first edge keep the sums well conditioned.
    double n = static_cast<double>(edges.size());
    double index_mean = (n - 1) / 2;
    double time_mean = 0;
    for (double t : edges)
        time_mean += t - edges.front();
    time_mean /= n;

    double numerator = 0;
    double denominator = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        double dk = static_cast<double>(k) - index_mean;
        numerator += dk * (edges[k] - edges.front() - time_mean);
        denominator += dk * dk;
    }
    return numerator / denominator;
}

double sample(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (at < time.front() || at > time.back())
        throw Error("sample time " + std::to_string(at) + " s is outside the data");
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.end())
        return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0)
        return value.front();
    double span = time[i] - time[i - 1];
    if (span <= 0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (at - time[i - 1]) / span;
}

namespace {

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}  // namespace

void require_clock(const std::vector<double>& edges, double from, double to, double period,
                   const std::string& name)
{
    if (!(period > 0) || !(to > from))
        throw Error(name + ": no window or period to check the edges against");
    if (edges.empty())
        throw Error(name + ": no rising edge from " + text(from) + " to " + text(to) + " s");
    double limit = clock_tolerance * period;

    double lead = edges.front() - from;
    if (lead > limit)
        throw Error(name + ": first rising edge at " + text(edges.front()) + " s, " +
                    text(lead / period) + " periods after the window opens at " + text(from) +
                    " s (the clock starts late)");
    double tail = to - edges.back();
    if (tail > limit)
        throw Error(name + ": last rising edge at " + text(edges.back()) + " s, " +
                    text(tail / period) + " periods before the window closes at " + text(to) +
                    " s (the clock stops)");
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (edges[k] - edges[k - 1] > limit)
            throw Error(name + ": no rising edge for " + text((edges[k] - edges[k - 1]) / period) +
                        " periods after " + text(edges[k - 1]) + " s (the clock stops)");

    double implied = (to - from) / period;
    auto count = static_cast<double>(edges.size());
    if (count < std::floor(implied) - 1 || count > std::ceil(implied) + 1)
        throw Error(name + ": " + std::to_string(edges.size()) + " rising edges where the window of " +
                    text(to - from) + " s implies " + text(implied) + " at a period of " +
                    text(period) + " s");
}

// BANDS
BandSummary analyse_bands(const std::vector<BandPoint>& points, double band_from_hz,
                          double band_to_hz)
{
    struct Range {
        int band;
        double low = NAN;
        double high = NAN;
    };
    std::map<int, Range> ranges;
    for (const auto& point : points) {
        if (point.band < 0)
            throw Error("band " + std::to_string(point.band) + " is negative");
        if (point.fine != 0 && point.fine != 63)
            throw Error("band " + std::to_string(point.band) + ": fine " +
                        std::to_string(point.fine) + " given, only fine 0 and 63 are read");
        if (point.freq_hz <= 0)
            throw Error("band " + std::to_string(point.band) + ": frequency is not positive");
        Range& range = ranges[point.band];
        range.band = point.band;
        double& slot = point.fine == 0 ? range.low : range.high;
        if (!std::isnan(slot))
            throw Error("band " + std::to_string(point.band) + " fine " +
                        std::to_string(point.fine) + " is given twice");
        slot = point.freq_hz;
    }

    std::vector<Range> sorted;
    for (const auto& [band, range] : ranges) {
        if (std::isnan(range.low) || std::isnan(range.high))
            throw Error("band " + std::to_string(band) + " lacks fine 0 or fine 63");
        if (range.high <= range.low)
            throw Error("band " + std::to_string(band) +
                        ": frequency does not rise from fine 0 to fine 63 (non-monotonic tuning)");
        sorted.push_back(range);
    }
    if (sorted.size() < 2)
        throw Error("fewer than two bands");
    std::sort(sorted.begin(), sorted.end(), [](const Range& a, const Range& b) {
        return a.low != b.low ? a.low < b.low : a.high < b.high;
    });

    BandSummary summary{};

    // Coverage figures
    summary.f_low_mhz = NAN;
    summary.f_high_mhz = 0;
    for (const auto& range : sorted) {
        if (std::isnan(summary.f_low_mhz) && range.high >= band_from_hz)
            summary.f_low_mhz = range.low / 1e6;
        summary.f_high_mhz = std::max(summary.f_high_mhz, range.high / 1e6);
    }
    if (std::isnan(summary.f_low_mhz))
        throw Error("no band reaches " + std::to_string(band_from_hz / 1e6) + " MHz");

    // A pair counts when its hand-over (the overlap, or the gap) meets the
    // output range, so a gap just below the range edge is caught too.
    summary.overlap_pct = NAN;
    for (std::size_t i = 0; i + 1 < sorted.size(); ++i) {
        const Range& lower = sorted[i];
        const Range& upper = sorted[i + 1];
        double handover_low = std::min(lower.high, upper.low);
        double handover_high = std::max(lower.high, upper.low);
        if (handover_high < band_from_hz || handover_low > band_to_hz)
            continue;
        double span = std::min(lower.high - lower.low, upper.high - upper.low);
        double overlap = (lower.high - upper.low) / span * 100;
        if (std::isnan(summary.overlap_pct) || overlap < summary.overlap_pct)
            summary.overlap_pct = overlap;
    }
    if (std::isnan(summary.overlap_pct))
        throw Error("no pair of adjacent bands hands over inside the output range");

    summary.band_step_mhz =
        (sorted.back().low - sorted.front().low) / static_cast<double>(sorted.size() - 1) / 1e6;
    double fine_sum = 0;
    for (const auto& range : sorted)
        fine_sum += (range.high - range.low) / 63;
    summary.fine_step_mhz = fine_sum / static_cast<double>(sorted.size()) / 1e6;
    return summary;
}

// TDC
TdcSummary analyse_tdc(const std::vector<double>& thresholds)
{
    if (thresholds.size() != 8)
        throw Error("expected 8 thresholds, got " + std::to_string(thresholds.size()));
    TdcSummary summary{};
    double step = (thresholds[7] - thresholds[0]) / 7;
    if (step == 0)
        throw Error("thresholds 0 and 7 are equal, no step");
    summary.step_ps = step * 1e12;

    double sum = thresholds[0];
    for (std::size_t i = 1; i < 8; ++i) {
        double width = thresholds[i] - thresholds[i - 1];
        if (width <= 0)
            ++summary.missing_codes;
        summary.dnl_max_lsb = std::max(summary.dnl_max_lsb, std::fabs(width / step - 1));
        sum += thresholds[i];
    }
    summary.offset_ps = sum / 8 * 1e12;
    return summary;
}

// TIE
TieSummary analyse_tie(const std::vector<double>& edges, double period)
{
    if (edges.size() < 3)
        throw Error("too few edges for TIE (" + std::to_string(edges.size()) + ", need 3)");
    std::vector<double> error(edges.size());
    double phase = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        error[k] = edges[k] - edges.front() - static_cast<double>(k) * period;
        phase += error[k];
    }
    phase /= static_cast<double>(edges.size());

    double square_sum = 0;
    for (double& e : error) {
        e -= phase;
        square_sum += e * e;
    }
    auto [low, high] = std::minmax_element(error.begin(), error.end());
    return {(*high - *low) * 1e12, std::sqrt(square_sum / static_cast<double>(error.size())) * 1e12,
            edges.size()};
}

// POWER
double mean_power(const std::vector<double>& time, const std::vector<double>& voltage,
                  const std::vector<double>& current, double from, double to)
{
    if (!(to > from))
        throw Error("power window is empty (--to must exceed --from)");
    double slack = (to - from) * 1e-9;
    if (from < time.front() - slack || to > time.back() + slack)
        throw Error("power window lies outside the data (" + std::to_string(time.front()) +
                    " to " + std::to_string(time.back()) + " s)");
    from = std::max(from, time.front());
    to = std::min(to, time.back());

    auto power_at = [&](double t) { return -sample(time, voltage, t) * sample(time, current, t); };

    // Trapezoids over the solver's own points, with the window ends interpolated
    double energy = 0;
    double t_last = from;
    double p_last = power_at(from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        double p = -voltage[i] * current[i];
        energy += (p + p_last) / 2 * (time[i] - t_last);
        t_last = time[i];
        p_last = p;
    }
    energy += (power_at(to) + p_last) / 2 * (to - t_last);
    return energy / (to - from);
}

// LOOP
LoopSummary analyse_loop(const LoopSignals& signals, double level, int ratio, double fref,
                         int window, double from)
{
    // ckr rises 10 ns after ref, and q, lock settle well within the next 5 ns.
    constexpr double sample_delay = 5e-9;

    const auto& time = *signals.time;
    auto ref = crossings(time, *signals.ref, level, true);
    ref.erase(ref.begin(), std::lower_bound(ref.begin(), ref.end(), from));
    auto fb = crossings(time, *signals.fb, level, true);
    auto ckr = crossings(time, *signals.ckr, level, true);
    auto out = crossings(time, *signals.out, level, true);

    // A feedback edge more than half a cycle away belongs to no cycle: the DCO or the divider
    // has stopped, which is a result of the run and not a fault of the file.
    double tref = 1 / fref;
    LoopSummary summary{};
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        auto clock = std::upper_bound(ckr.begin(), ckr.end(), ref[k]);
        if (clock == ckr.end() || *clock >= ref[k + 1])
            throw Error("no ckr rising edge in reference cycle " + std::to_string(k));
        double at = *clock + sample_delay;
        if (at > time.back())
            break;

        Cycle cycle{};
        cycle.t_ref = ref[k];
        cycle.error = NAN;
        auto next = std::lower_bound(fb.begin(), fb.end(), ref[k]);
        double nearest = NAN;
        if (next != fb.end())
            nearest = *next;
        if (next != fb.begin() && (next == fb.end() || ref[k] - *(next - 1) < *next - ref[k]))
            nearest = *(next - 1);
        if (std::fabs(nearest - ref[k]) <= tref / 2)
            cycle.error = nearest - ref[k];
        for (const auto* bit : signals.q)
            cycle.code += sample(time, *bit, at) > level ? 1 : 0;
        cycle.flag = sample(time, *signals.flag, at) > level;
        summary.cycles.push_back(cycle);
    }

    const auto& cycles = summary.cycles;
    std::size_t count = cycles.size();
    std::size_t span = static_cast<std::size_t>(window);
    if (count < span)
        throw Error("too few reference cycles (" + std::to_string(count) + ") for a window of " +
                    std::to_string(window));

    summary.lock_cycle = -1;
    for (std::size_t k = count; k > 0 && cycles[k - 1].flag; --k)
        summary.lock_cycle = static_cast<int>(k - 1);

    std::size_t first = count - span;
    summary.code_min = 8;
    summary.code_max = 0;
    for (std::size_t k = first; k < count; ++k) {
        summary.code_min = std::min(summary.code_min, cycles[k].code);
        summary.code_max = std::max(summary.code_max, cycles[k].code);
    }

    // Mean output period across the whole window, from its first ref edge to the next after it.
    // The logic turns the output off on loss of lock, so a stopped clock is a result: the loop
    // is then not locked and has no period error.
    double start = ref[first];
    double stop = ref[count];
    auto begin = std::lower_bound(out.begin(), out.end(), start);
    auto end = std::lower_bound(out.begin(), out.end(), stop);
    std::vector<double> window_out(begin, end);
    summary.out_edges = static_cast<long>(window_out.size());
    summary.out_running = true;
    try {
        require_clock(window_out, start, stop, tref / ratio, "output clock");
    } catch (const Error& error) {
        summary.out_running = false;
        summary.out_problem = error.what();
    }
    summary.period_error_pct = NAN;
    if (summary.out_running) {
        double period = (window_out.back() - window_out.front()) /
                        static_cast<double>(window_out.size() - 1);
        summary.period_error_pct = (period * ratio * fref - 1) * 100;
    }

    summary.locked = summary.out_running && cycles.back().flag && summary.code_min >= 3 &&
                     summary.code_max <= 5 && std::fabs(summary.period_error_pct) <= 0.1;
    return summary;
}

}  // namespace zmeas
