#pragma once

#include <array>
#include <utility>
#include <string>
#include <vector>

namespace zintap {

// Block parameters fitted at one corner (make fit)
struct Fit {
    std::string corner;
    std::vector<double> fine_codes;              // fine codes of the measured points
    std::vector<std::vector<double>> bands_hz;   // [band][point]
    double trk_lsb = 0.125;                      // tracking step in fine LSB
    int trk_bits = 3;
    double settle_tau = 0;                       // DAC settling time constant (s)
    double settle_kick = -1;                     // excess at a code change over the change
    double divider_delay = 0;                    // DCO edge to feedback edge (s)
    std::array<double, 8> thresholds{};          // t_fb - t_ref at which q[i] rises (s)
    double arbiter_offset = 0;                   // t_fb - t_ref at which lead changes (s)
    double temperature = 27;                     // of the fit (C)
    std::vector<std::pair<double, double>> drift;   // other temperatures, frequency over the fit's

    static Fit load(const std::string& path);
    static Fit ideal(int trk_bits);   // straight law, exact tracking step, no settling

    int bands() const { return int(bands_hz.size()); }
    double frequency(int band, double code) const;   // Hz, code in fine LSB
    double slope(int band, double code) const;       // Hz per fine LSB
    double tdc_step() const { return (thresholds[7] - thresholds[0]) / 7; }
};

}  // namespace zintap
