// Loop measurement types
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace pllmeas {

// Loop constants
constexpr double divide_ratio = 32.0;
constexpr double reference_period = 2e-9;
constexpr double settle_band = 10e-12;
constexpr double hold_after_settle = 300e-9;
constexpr double step_baseline = 50e-9;
constexpr double sign_phase_floor = 5e-12;
constexpr double sign_vtune_floor = 0.1e-3;
constexpr int correction_first_cycle = 2;
constexpr int correction_last_cycle = 9;

// Bad input or a measurement that cannot be made
// Format a time for messages
std::string nanoseconds(double seconds);
std::string picoseconds(double seconds);

class MeasError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Waveform file
enum class Quantity { voltage, current };

struct ColumnRequest {
    std::string name;
    Quantity quantity;
};

struct Table {
    std::string path;
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

Table read_table(const std::string& path, const std::vector<ColumnRequest>& requests);

// Edges and averages
enum class Slope { rising, falling };

struct PhaseSample {
    double time;
    double error;
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Slope slope);
std::vector<double> edges_between(const std::vector<double>& edges, double from, double to);
std::vector<PhaseSample> pair_edges(const std::vector<double>& ref_edges,
                                    const std::vector<double>& fb_edges);
double value_at(const std::vector<double>& time, const std::vector<double>& values, double t);
double time_average(const std::vector<double>& time, const std::vector<double>& values,
                    double from, double to);
double mean_phase_error(const std::vector<PhaseSample>& samples, double from, double to);
double edge_frequency(const std::vector<double>& edges);
double settling_point(const std::vector<PhaseSample>& samples, double from, double final_error,
                      double band);

// Figures, in seconds, volts, hertz and watts
struct Supply {
    std::string current;
    double volts;
};

// Clock names, crossing threshold and start time that the closed-loop subcommands share
struct ClockSetup {
    std::string ref;
    std::string fb;
    double threshold = 0.0;
    double start = 0.0;
};

struct LockSetup : ClockSetup {
    double tail = 100e-9;
    std::optional<std::string> vtune;
    std::vector<Supply> supplies;
};

struct LockFigures {
    double settle;
    double peak_phase;
    double peak_time;
    double phase_error;
    double frequency;
    std::optional<double> vtune;
    std::optional<double> power;
};

struct StepSetup {
    std::string ref;
    std::string fb;
    double threshold = 0.0;
    double at = 0.0;
    double tail = 100e-9;
    std::optional<std::string> vtune;
};

struct StepFigures {
    double peak_phase;
    double peak_time;
    double resettle;
    std::optional<double> vtune_excursion;
};

struct PhaseSetup : ClockSetup {};

// Step response of the phase error, times from the first comparison
struct ResponseFigures {
    double initial;
    double final_value;
    double peak;
    std::optional<double> peak_time;
    double settle;
};

struct ResponseComparison {
    double peak_error;
    std::optional<double> peak_time_error;
    double settle_error;
    double worst;
};

struct InlockSetup : ClockSetup {
    std::string tank;
    std::string tank_minus;
    std::optional<std::string> vtune;
    std::vector<Supply> supplies;
};

struct InlockFigures {
    double count;
    double initial_phase;
    double final_phase;
    std::optional<double> vtune_change;
    std::optional<int> correction_sign;
    std::optional<double> power;
};

struct CorrectionSetup : ClockSetup {
    std::string node;
};

struct RunCorrection {
    double initial_phase;
    double rise;
};

struct CorrectionFigures {
    RunCorrection lagging;
    RunCorrection leading;
    double difference;
    int correction_sign;
};

LockFigures measure_lock(const Table& table, const LockSetup& setup);
StepFigures measure_step(const Table& table, const StepSetup& setup);
std::vector<PhaseSample> measure_phase(const Table& table, const PhaseSetup& setup);
std::vector<PhaseSample> read_phase_table(const std::string& path);
ResponseFigures measure_response(const std::vector<PhaseSample>& samples, double tail);
ResponseComparison compare_responses(const ResponseFigures& transistor, const ResponseFigures& model);
InlockFigures measure_inlock(const Table& table, const InlockSetup& setup);
struct CycleSetup : ClockSetup {
    std::string tank;
    std::string tank_minus;
    std::string divider;
    std::string divider_minus;
    std::optional<std::string> up;
    std::optional<std::string> dn;
    std::optional<std::string> node;
};

struct Cycle {
    int number;
    double ref_edge;
    double phase_error;
    double tank_frequency;
    double converter_delay;
    std::optional<double> up_width;
    std::optional<double> dn_width;
    std::optional<double> node;
};

std::vector<Cycle> measure_cycles(const Table& table, const CycleSetup& setup);
CorrectionFigures measure_correction(const Table& lagging, const Table& leading, const CorrectionSetup& setup);
double measure_edge(const Table& table, const std::string& signal, double threshold, double after,
                    Slope slope);
double measure_frequency(const Table& table, const std::string& signal,
                         const std::optional<std::string>& minus, double from, double to,
                         double threshold);

}  // namespace pllmeas
