#pragma once

#include <complex>
#include <string>
#include <vector>

namespace zintap {

// Sampled-data loop at the reference rate, in TDC codes and fine LSB
struct LinearLoop {
    double k = 1;          // TDC codes of phase a fine LSB held for one cycle
    double gain = 1;       // g
    double kp = 1.0 / 16;  // fine LSB a TDC code at g = 1
    double ki = 1.0 / 1024;
    double delay = 1.5;    // reference periods from the feedback edge to the DAC change
    double tau = 0;        // DAC settling time constant (s)
    double kick = -1;      // excess frequency at a code change over the change

    std::complex<double> open(double f) const;
    std::complex<double> closed(double f) const { auto a = open(f); return a / (1.0 + a); }
};

struct Response {
    double bandwidth_hz = 0;
    double peaking_db = 0;
};

// -3 dB point scanning up from the lowest frequency, and the greatest gain
Response summarise(const std::vector<double>& f, const std::vector<double>& magnitude);
Response summarise(const LinearLoop& loop);

// RANDOM JITTER
struct NoiseInput {
    std::vector<double> offset_hz, dco_dbc_hz;   // free-running DCO, single sideband
    double dco_hz = 750e6;
    double tdc_rms_s = 0;
};

NoiseInput load_noise(const std::string& path);

struct JitterEstimate {
    double total_s = 0, dco_s = 0, tdc_noise_s = 0, quantization_s = 0, sigma_delta_s = 0;
};

// Integrated from f_low to f_high; one row per frequency to the table when it is given
JitterEstimate integrate_jitter(const LinearLoop& loop, const NoiseInput& noise, double tdc_step_s,
                                double kdco_hz, double trk_lsb, int ratio, double f_low, double f_high,
                                const std::string& table);

}  // namespace zintap
