#include "linear.hpp"

#include "json.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace zintap {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

// The phase that a code of one fine LSB, held for one period from the DAC
// change, has added by the m-th feedback edge after its sample, in periods:
// q_m = S(m - D) - S(m - D - 1), with S(x) = x + kick (tau/T) (1 - exp(-x T / tau))
// the integral of the DAC's step response. q_m tends to 1, the plain hold.
std::complex<double> LinearLoop::open(double f) const {
    std::complex<double> z1 = std::polar(1.0, -2 * kPi * f * kRefPeriod);   // z^-1
    const double r = tau / kRefPeriod;
    auto integral = [&](double x) {
        if (x <= 0) return 0.0;
        return x + (r > 0 ? kick * r * (1 - std::exp(-x / r)) : 0.0);
    };
    const int terms = int(delay) + 3 + int(40 * r);
    std::complex<double> q = 0, zm = 1;
    for (int m = 0; m <= terms; m++) {
        q += (integral(m - delay) - integral(m - delay - 1)) * zm;
        zm *= z1;
    }
    q += zm / (1.0 - z1);
    return k * gain * (kp + ki / (1.0 - z1)) * q;
}

Response summarise(const std::vector<double>& f, const std::vector<double>& magnitude) {
    Response r;
    double peak = 0;
    for (double m : magnitude) peak = std::max(peak, m);
    r.peaking_db = 20 * std::log10(std::max(peak, 1.0));
    const double edge = 1 / std::sqrt(2.0);
    r.bandwidth_hz = NAN;
    for (size_t i = 1; i < f.size(); i++) {
        if (magnitude[i - 1] >= edge && magnitude[i] < edge) {
            double x = (magnitude[i - 1] - edge) / (magnitude[i - 1] - magnitude[i]);
            r.bandwidth_hz = std::exp(std::log(f[i - 1]) + x * (std::log(f[i]) - std::log(f[i - 1])));
            break;
        }
    }
    return r;
}

Response summarise(const LinearLoop& loop) {
    std::vector<double> f, m;
    for (int i = 0; i <= 4000; i++) {
        f.push_back(10e3 * std::pow(2500.0, i / 4000.0));
        m.push_back(std::abs(loop.closed(f.back())));
    }
    return summarise(f, m);
}

NoiseInput load_noise(const std::string& path) {
    Json j = Json::load(path);
    NoiseInput n;
    n.dco_hz = j["dco"]["freq_hz"].number();
    n.offset_hz = j["dco"]["offset_hz"].numbers();
    n.dco_dbc_hz = j["dco"]["l_dbc_hz"].numbers();
    n.tdc_rms_s = j["tdc"]["noise_rms_ps"].number() * 1e-12;
    if (n.offset_hz.size() < 2 || n.offset_hz.size() != n.dco_dbc_hz.size())
        throw std::runtime_error(path + ": DCO offsets and levels differ in length or are too few");
    for (size_t i = 1; i < n.offset_hz.size(); i++)
        if (!(n.offset_hz[i] > n.offset_hz[i - 1])) throw std::runtime_error(path + ": offsets not rising");
    if (!(n.tdc_rms_s >= 0)) throw std::runtime_error(path + ": negative TDC noise");
    return n;
}

// log-log interpolation of the DCO's phase noise
static double dco_level(const NoiseInput& n, double f) {
    if (f < n.offset_hz.front() * 0.999 || f > n.offset_hz.back() * 1.001)
        throw std::runtime_error("the DCO phase noise does not cover " + std::to_string(f) + " Hz");
    size_t i = 1;
    while (i + 1 < n.offset_hz.size() && n.offset_hz[i] < f) i++;
    double x = std::log(f / n.offset_hz[i - 1]) / std::log(n.offset_hz[i] / n.offset_hz[i - 1]);
    return n.dco_dbc_hz[i - 1] + x * (n.dco_dbc_hz[i] - n.dco_dbc_hz[i - 1]);
}

JitterEstimate integrate_jitter(const LinearLoop& loop, const NoiseInput& noise, double tdc_step_s,
                                double kdco_hz, double trk_lsb, int ratio, double f_low, double f_high,
                                const std::string& table) {
    const double f_out = ratio * kRefHz;
    // white sources at the reference rate, one-sided over 0 to fs/2
    const double tdc_psd = 2 * noise.tdc_rms_s * noise.tdc_rms_s * kRefPeriod;
    const double quantization_psd = 2 * tdc_step_s * tdc_step_s / 12 * kRefPeriod;
    // the tracking LSB's dither error, integrated to time by the DCO over a cycle
    const double sd_time = kRefPeriod * kRefPeriod / ratio * kdco_hz * trk_lsb;
    const double sd_psd = 2 * sd_time * sd_time / 12 * kRefPeriod;

    FILE* out = table.empty() ? nullptr : std::fopen(table.c_str(), "w");
    if (!table.empty() && !out) throw std::runtime_error("cannot write " + table);
    if (out) std::fprintf(out, "# offset_hz dco tdc_noise quantization sigma_delta total (dBc/Hz at %.0f MHz)\n", f_out / 1e6);
    auto dbc = [&](double time_psd) { return 10 * std::log10(time_psd * std::pow(2 * kPi * f_out, 2) / 2 + 1e-300); };

    JitterEstimate sum;
    const int points = 3000;
    double previous[5] = {0, 0, 0, 0, 0}, previous_f = 0;
    for (int i = 0; i <= points; i++) {
        double f = f_low * std::pow(f_high / f_low, double(i) / points);
        std::complex<double> h = loop.closed(f);
        double low = std::norm(h), high = std::norm(1.0 - h);
        double dco_psd = 2 * std::pow(10, dco_level(noise, f) / 10) / std::pow(2 * kPi * noise.dco_hz, 2);
        double parts[5] = {dco_psd * high, tdc_psd * low, quantization_psd * low, sd_psd * high, 0};
        parts[4] = parts[0] + parts[1] + parts[2] + parts[3];
        if (i > 0) {
            double w = (f - previous_f) / 2;
            sum.dco_s += w * (parts[0] + previous[0]);
            sum.tdc_noise_s += w * (parts[1] + previous[1]);
            sum.quantization_s += w * (parts[2] + previous[2]);
            sum.sigma_delta_s += w * (parts[3] + previous[3]);
            sum.total_s += w * (parts[4] + previous[4]);
        }
        if (out && i % 10 == 0)
            std::fprintf(out, "%.6e %.2f %.2f %.2f %.2f %.2f\n", f, dbc(parts[0]), dbc(parts[1]), dbc(parts[2]),
                         dbc(parts[3]), dbc(parts[4]));
        std::copy(parts, parts + 5, previous);
        previous_f = f;
    }
    if (out) std::fclose(out);
    sum.total_s = std::sqrt(sum.total_s);
    sum.dco_s = std::sqrt(sum.dco_s);
    sum.tdc_noise_s = std::sqrt(sum.tdc_noise_s);
    sum.quantization_s = std::sqrt(sum.quantization_s);
    sum.sigma_delta_s = std::sqrt(sum.sigma_delta_s);
    return sum;
}

}  // namespace zintap
