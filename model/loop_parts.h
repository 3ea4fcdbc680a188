// Loop model parts
#pragma once

#include "loop_model.h"

#include <array>
#include <ostream>
#include <vector>

namespace pllmodel {

// Loop constants
constexpr double reference_hz = 500e6;
constexpr double reference_period = 1.0 / reference_hz;
constexpr double divide_ratio = 32.0;
constexpr double pi = 3.14159265358979323846;
constexpr int band_count = 32;

// Parameter file writer, the inverse of read_parameters
void write_parameters(std::ostream& out, const Parameters& parameters);

// Monotone cubic through the points, straight beyond the ends
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y);
    double value(double x) const { return combine(basis(x)); }
    double slope(double x) const;

    // Weights of y[i], d[i], y[i+1] and d[i+1] at x, which curves on the same knots can share
    struct Basis {
        std::size_t index;
        std::array<double, 4> weight;
    };
    Basis basis(double x) const;
    double combine(const Basis& basis) const;
    bool same_knots(const MonotoneCurve& other) const { return x_ == other.x_; }

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> d_;
};

// f(code, vtune, T) from the vco rows
class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    bool has_code(int code) const;
    double frequency(int code, double vtune, double temperature_c) const;
    double slope(int code, double vtune, double temperature_c) const;

    // Curves of one code combined at one temperature, for the event loop
    struct Tuning {
        std::array<const MonotoneCurve*, 3> curves{};
        std::array<double, 3> weights{};
        int count = 0;
        bool shared_knots = false;
        double value(double vtune) const;
    };
    Tuning tuning(int code, double temperature_c) const;

private:
    std::vector<double> temperatures_;
    std::vector<std::vector<MonotoneCurve>> curves_;
    std::vector<bool> shared_knots_;
};

// Pump currents against the voltage at the pump output
class PumpTable {
public:
    explicit PumpTable(const Parameters& parameters);
    double up(double volts) const;
    double down(double volts) const;

private:
    static double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

    std::vector<double> volts_;
    std::vector<double> up_;
    std::vector<double> down_;
};

// Settled net charge of one comparison against its phase error, from the pump_charge rows
// Beyond the rows the charge goes on at the static currents, up for a late fb and down for an early one.
class ChargeCurve {
public:
    explicit ChargeCurve(const std::vector<ChargePoint>& points);
    bool empty() const { return phases_.empty(); }
    double net_charge(double phase, double up_current, double down_current) const;

private:
    std::vector<double> phases_;
    std::vector<double> charges_;
    MonotoneCurve curve_;
};

// Charge curves at several held output voltages, straight between them and level beyond them
class ChargeCurves {
public:
    ChargeCurves(const std::vector<ChargePoint>& points, double default_volts);
    bool empty() const { return curves_.empty(); }
    double net_charge(double phase, double volts, double up_current, double down_current) const;

private:
    std::vector<double> volts_;
    std::vector<ChargeCurve> curves_;
};

// Third-order filter and the pump's sense branch, solved exactly for a constant input current
// Without pump_sense_r_ohm the sense node has no conductance to the rest and stays as it is.
class LoopFilter {
public:
    enum Node { input = 0, zero = 1, tune = 2, sense = 3 };
    static constexpr int node_count = 4;

    // vtune(tau) = constant + linear tau + sum of amplitude exp(-rate tau)
    struct Trajectory {
        double constant = 0.0;
        double linear = 0.0;
        std::array<double, node_count> amplitude{};
        std::array<double, node_count> rate{};
        double vtune(double tau) const;
    };

    LoopFilter(const Parameters& parameters, double preset_ohm);

    void set_all(double volts);
    double voltage(Node node) const { return voltages_[node]; }

    // current flows into the input node; preset ties it to vpreset through preset_ohm
    Trajectory trajectory(double current, bool preset) const;
    void advance(double tau, double current, bool preset);

private:
    struct Mode {
        std::array<double, node_count> rate{};
        std::array<std::array<double, node_count>, node_count> vectors{};
        std::array<double, node_count> input_weight{};
    };

    std::array<double, node_count> modal_start(const Mode& mode) const;
    double source(double current, bool preset) const;

    std::array<double, node_count> root_capacitance_{};
    Mode open_;
    Mode preset_;
    double preset_conductance_;
    double vpreset_;
    std::array<double, node_count> voltages_{};
};

// Linearised loop
struct ClosedLoop {
    double bandwidth_hz;
    double peaking_db;
    double phase_margin_deg;
};

ClosedLoop closed_loop(const Parameters& parameters, double kvco_hz_per_v, double pump_gain);

struct LoopPoint {
    int code;
    double temperature_c;
    double vtune;
    double kvco;
};

// Every band that reaches frequency with vtune inside [low, high]
std::vector<LoopPoint> loop_points(const Oscillator& oscillator, double frequency, double temperature_c, double low,
                                   double high);

// One band's linear loop at one trim code
struct BandLoop {
    LoopPoint point;
    int trim;
    double pump_gain;
    ClosedLoop response;
};

// Linear loops of every band that reaches frequency with vtune in the middle 70% of its range, at -40 and
// 125 C and each of the trim codes, with the narrowest, the widest and the largest peaking
struct BandRows {
    std::vector<BandLoop> loops;
    BandLoop narrowest{};
    BandLoop widest{};
    double peaking_db = 0.0;
};

BandRows band_rows(const Parameters& parameters, const Oscillator& oscillator, double frequency,
                   const std::vector<int>& trims);

// Phase error of the linear loop after a start lag, at each reference rising edge
std::vector<double> linear_step(const Parameters& parameters, double kvco_hz_per_v, double pump_gain, double lag_s,
                                int cycles);

}  // namespace pllmodel
