#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

namespace zmeas {

constexpr double no_limit = std::numeric_limits<double>::infinity();

// Level crossings by linear interpolation, kept when from <= t <= to
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising, double from = -no_limit,
                              double to = no_limit);

// Least-squares slope of edge time against edge index
double fit_period(const std::vector<double>& edges);

double sample(const std::vector<double>& time, const std::vector<double>& value, double at);

// Throws unless the edges are those of a clock of about `period` running through the whole
// window: the first and the last within clock_tolerance periods of the window's ends, no
// interval longer than that, and the count the window implies, within one.
constexpr double clock_tolerance = 1.5;

void require_clock(const std::vector<double>& edges, double from, double to, double period,
                   const std::string& name);

// BANDS
struct BandPoint {
    int band;
    int fine;
    double freq_hz;
};

struct BandSummary {
    double f_low_mhz;
    double f_high_mhz;
    double overlap_pct;
    double band_step_mhz;
    double fine_step_mhz;
};

BandSummary analyse_bands(const std::vector<BandPoint>& points, double band_from_hz = 500e6,
                          double band_to_hz = 750e6);

// TDC
struct TdcSummary {
    double step_ps;
    int missing_codes;
    double dnl_max_lsb;
    double offset_ps;
};

TdcSummary analyse_tdc(const std::vector<double>& thresholds);

// TIE
struct TieSummary {
    double pp_ps;
    double rms_ps;
    std::size_t edges;
};

TieSummary analyse_tie(const std::vector<double>& edges, double period);

// POWER
double mean_power(const std::vector<double>& time, const std::vector<double>& voltage,
                  const std::vector<double>& current, double from, double to);

// LOOP
struct LoopSignals {
    const std::vector<double>* time;
    const std::vector<double>* ref;
    const std::vector<double>* fb;
    const std::vector<double>* ckr;
    const std::vector<double>* out;
    const std::vector<double>* flag;
    std::vector<const std::vector<double>*> q;
};

struct Cycle {
    double t_ref;
    double error;   // t(fb) - t(ref), s; NaN without a fb edge within half a cycle
    int code;
    bool flag;
};

struct LoopSummary {
    bool locked;
    int lock_cycle;
    bool out_running;          // the output clock passes require_clock over the window
    std::string out_problem;   // why it does not
    long out_edges;
    double period_error_pct;   // NaN unless out_running
    int code_min;
    int code_max;
    std::vector<Cycle> cycles;
};

// Cycles start at the first ref rising edge at or after `from`.
LoopSummary analyse_loop(const LoopSignals& signals, double level, int ratio, double fref,
                         int window, double from = -std::numeric_limits<double>::infinity());

}  // namespace zmeas
