#include "fit.hpp"

#include "json.hpp"

#include <algorithm>
#include <stdexcept>

namespace zintap {

Fit Fit::load(const std::string& path) {
    Json j = Json::load(path);
    Fit f;
    f.corner = j["corner"].string();
    const Json& dco = j["dco"];
    f.fine_codes = dco["fine_codes"].numbers();
    for (size_t b = 0; b < dco["bands_hz"].size(); b++) f.bands_hz.push_back(dco["bands_hz"][b].numbers());
    f.trk_lsb = dco["trk_lsb_in_fine"].number();
    f.trk_bits = int(dco["trk_bits"].number());
    f.settle_tau = dco["settle_tau_s"].number();
    f.settle_kick = dco["settle_kick"].number();
    f.divider_delay = j["divider"]["delay_s"].number();
    std::vector<double> t = j["tdc"]["thresholds_s"].numbers();
    if (t.size() != 8) throw std::runtime_error(path + ": expected 8 TDC thresholds");
    std::copy(t.begin(), t.end(), f.thresholds.begin());
    f.arbiter_offset = j["bbpfd"]["arbiter_offset_s"].number();
    if (j.has("temperature")) f.temperature = j["temperature"].number();
    if (j["dco"].has("drift")) {
        const Json& d = j["dco"]["drift"];
        for (size_t i = 0; i < d.size(); i++) f.drift.emplace_back(d[i][0].number(), d[i][1].number());
    }

    // CHECKS
    if (f.fine_codes.size() < 2) throw std::runtime_error(path + ": fewer than two fine points");
    for (const auto& row : f.bands_hz) {
        if (row.size() != f.fine_codes.size()) throw std::runtime_error(path + ": a band lacks fine points");
        for (size_t i = 1; i < row.size(); i++)
            if (!(row[i] > row[i - 1])) throw std::runtime_error(path + ": a band does not rise with fine");
    }
    if (f.bands_hz.empty()) throw std::runtime_error(path + ": no bands");
    if (!(f.trk_lsb > 0 && f.trk_lsb < 1)) throw std::runtime_error(path + ": tracking step out of range");
    if (!(f.settle_tau >= 0 && f.settle_tau < 200e-9)) throw std::runtime_error(path + ": settling out of range");
    if (!(f.settle_kick > -3 && f.settle_kick < 50)) throw std::runtime_error(path + ": settling kick out of range");
    if (!(f.divider_delay > 0 && f.divider_delay < 2e-9)) throw std::runtime_error(path + ": divider delay out of range");
    for (int i = 1; i < 8; i++)
        if (!(f.thresholds[i] > f.thresholds[i - 1])) throw std::runtime_error(path + ": TDC thresholds out of order");
    return f;
}

// 400 MHz at band 0 and fine 0, 40 MHz a band, 1.5 MHz a fine LSB, 12 ps TDC steps
Fit Fit::ideal(int trk_bits) {
    Fit f;
    f.corner = "ideal";
    f.fine_codes = {0, 63};
    for (int b = 0; b < 16; b++) f.bands_hz.push_back({400e6 + b * 40e6, 400e6 + b * 40e6 + 63 * 1.5e6});
    f.trk_bits = trk_bits;
    f.trk_lsb = 1.0 / (1 << trk_bits);
    f.divider_delay = 250e-12;
    for (int i = 0; i < 8; i++) f.thresholds[size_t(i)] = (i - 3.5) * 12e-12;
    return f;
}

// Piecewise linear between the measured fine codes, extended by the end segments
double Fit::frequency(int band, double code) const {
    const auto& row = bands_hz.at(size_t(band));
    size_t k = 0;
    while (k + 2 < fine_codes.size() && code > fine_codes[k + 1]) k++;
    double x = (code - fine_codes[k]) / (fine_codes[k + 1] - fine_codes[k]);
    return row[k] + x * (row[k + 1] - row[k]);
}

double Fit::slope(int band, double code) const {
    const auto& row = bands_hz.at(size_t(band));
    size_t k = 0;
    while (k + 2 < fine_codes.size() && code > fine_codes[k + 1]) k++;
    return (row[k + 1] - row[k]) / (fine_codes[k + 1] - fine_codes[k]);
}

}  // namespace zintap
