#pragma once

#include <cmath>

namespace zintap {

// Ring phase in cycles. A code change moves the target at once and adds an
// excess of kick times the change, which decays with tau: kick = -1 is a
// plain first-order lag, a positive kick an overshoot. Phase and edge times
// have closed forms between code changes.
class Dco {
public:
    explicit Dco(double tau = 0, double kick = -1) : tau_(tau), kick_(kick) {}

    bool running() const { return running_; }
    double target() const { return target_; }

    void start(double t, double frequency, double phase) {
        t0_ = t;
        phase0_ = phase;
        target_ = frequency;
        excess_ = 0;
        running_ = true;
    }

    void stop(double t) {
        phase0_ = phase_at(t);
        t0_ = t;
        excess_ = 0;
        running_ = false;
    }

    void set_target(double t, double frequency) {
        if (!running_) {
            target_ = frequency;
            return;
        }
        phase0_ = phase_at(t);
        excess_ = tau_ > 0 ? excess_at(t) + kick_ * (frequency - target_) : 0;
        t0_ = t;
        target_ = frequency;
    }

    double excess_at(double t) const { return tau_ > 0 ? excess_ * std::exp(-(t - t0_) / tau_) : 0; }

    double frequency_at(double t) const { return running_ ? target_ + excess_at(t) : 0; }

    double phase_at(double t) const {
        if (!running_) return phase0_;
        double dt = t - t0_;
        double lag = tau_ > 0 ? excess_ * tau_ * (1 - std::exp(-dt / tau_)) : 0;
        return phase0_ + target_ * dt + lag;
    }

    // First time at or after the last code change with the given phase; the
    // phase rises monotonically, so Newton's method converges from below.
    double time_of_phase(double phase) const {
        if (!running_) return INFINITY;
        double t = t0_ + std::max(0.0, phase - phase0_) / (target_ + std::max(0.0, excess_));
        for (int i = 0; i < 50; i++) {
            double error = phase_at(t) - phase;
            double f = std::max(frequency_at(t), 1e3);
            double next = t - error / f;
            if (next < t0_) next = t0_;
            if (std::abs(next - t) < 1e-18) return next;
            t = next;
        }
        return t;
    }

private:
    double tau_ = 0, kick_ = -1;
    bool running_ = false;
    double t0_ = 0, phase0_ = 0, excess_ = 0, target_ = 0;
};

}  // namespace zintap
