// Lock, step, edge and frequency figures
#include "pllmeas.h"

#include <cmath>
#include <cstdio>

namespace pllmeas {

namespace {

std::string nanoseconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3f ns", seconds * 1e9);
    return text;
}

void check_inside(const Table& table, double from, double to, const std::string& what)
{
    if (!(to > from) || from < table.start() || to > table.end())
        throw MeasError(what + " from " + nanoseconds(from) + " to " + nanoseconds(to) +
                        " is outside the data, which runs from " + nanoseconds(table.start()) + " to " +
                        nanoseconds(table.end()));
}

std::vector<PhaseSample> phase_samples(const Table& table, const std::string& ref, const std::string& fb,
                                       double threshold)
{
    auto ref_edges = crossings(table.time, table.column(ref), threshold, Slope::rising);
    auto fb_edges = crossings(table.time, table.column(fb), threshold, Slope::rising);
    if (ref_edges.size() < 2)
        throw MeasError(ref + " has fewer than two rising crossings of the threshold");
    if (fb_edges.size() < 2)
        throw MeasError(fb + " has fewer than two rising crossings of the threshold");
    return pair_edges(ref_edges, fb_edges);
}

// Require hold_after_settle of run after the settling point
double checked_settling(const Table& table, const std::vector<PhaseSample>& samples, double from,
                        double final_error)
{
    double settled = settling_point(samples, from, final_error, settle_band);
    double remaining = table.end() - settled;
    if (remaining < hold_after_settle)
        throw MeasError("run ends " + nanoseconds(remaining) + " after the phase error settles at " +
                        nanoseconds(settled) + ", at least " + nanoseconds(hold_after_settle) +
                        " are needed");
    return settled;
}

}  // namespace

LockFigures measure_lock(const Table& table, const LockSetup& setup)
{
    double tail_from = table.end() - setup.tail;
    check_inside(table, setup.start, table.end(), "settling window");
    check_inside(table, tail_from, table.end(), "tail window");

    // Pair the edges and average the final phase error
    auto samples = phase_samples(table, setup.ref, setup.fb, setup.threshold);
    LockFigures figures{};
    figures.phase_error = mean_phase_error(samples, tail_from, table.end());
    figures.settle = checked_settling(table, samples, setup.start, figures.phase_error) - setup.start;

    // Scale the fb frequency to the oscillator
    auto fb_edges = crossings(table.time, table.column(setup.fb), setup.threshold, Slope::rising);
    figures.frequency = divide_ratio * edge_frequency(edges_between(fb_edges, tail_from, table.end()));

    if (setup.vtune)
        figures.vtune = time_average(table.time, table.column(*setup.vtune), tail_from, table.end());

    // Average supply currents over whole ref periods
    if (!setup.supplies.empty()) {
        auto ref_edges = crossings(table.time, table.column(setup.ref), setup.threshold, Slope::rising);
        auto periods = edges_between(ref_edges, tail_from, table.end());
        if (periods.size() < 2)
            throw MeasError("too few ref edges in the tail to average the supply currents");

        // Take the magnitude of the mean, because ngspice gives a source
        // that delivers power a negative current.
        double power = 0.0;
        for (const auto& supply : setup.supplies) {
            const auto& currents = table.column(supply.current);
            double current = time_average(table.time, currents, periods.front(), periods.back());
            power += supply.volts * std::fabs(current);
        }
        figures.power = power;
    }
    return figures;
}

StepFigures measure_step(const Table& table, const StepSetup& setup)
{
    double tail_from = table.end() - setup.tail;
    check_inside(table, setup.at, table.end(), "step window");
    check_inside(table, tail_from, table.end(), "tail window");

    // Find the peak phase error after the step
    auto samples = phase_samples(table, setup.ref, setup.fb, setup.threshold);
    StepFigures figures{};
    const PhaseSample* peak = nullptr;
    for (const auto& sample : samples)
        if (sample.time >= setup.at && (!peak || std::fabs(sample.error) > std::fabs(peak->error)))
            peak = &sample;
    if (!peak)
        throw MeasError("no paired ref and fb edges after the step");
    figures.peak_phase = peak->error;
    figures.peak_time = peak->time - setup.at;

    // Time the resettling to the final value
    double final_error = mean_phase_error(samples, tail_from, table.end());
    figures.resettle = checked_settling(table, samples, setup.at, final_error) - setup.at;

    // Find the largest vtune departure from its level before the step
    if (setup.vtune) {
        const auto& vtune = table.column(*setup.vtune);
        check_inside(table, setup.at - step_baseline, setup.at, "vtune baseline window");
        double baseline = time_average(table.time, vtune, setup.at - step_baseline, setup.at);
        double excursion = 0.0;
        for (std::size_t i = 0; i < table.time.size(); ++i)
            if (table.time[i] >= setup.at && std::fabs(vtune[i] - baseline) > std::fabs(excursion))
                excursion = vtune[i] - baseline;
        figures.vtune_excursion = excursion;
    }
    return figures;
}

double measure_edge(const Table& table, const std::string& signal, double threshold, double after,
                    Slope slope)
{
    check_inside(table, after, table.end(), "edge search");
    auto edges = crossings(table.time, table.column(signal), threshold, slope);
    for (double edge : edges)
        if (edge > after)
            return edge;
    throw MeasError(std::string("no ") + (slope == Slope::rising ? "rising" : "falling") + " crossing of " +
                    signal + " after " + nanoseconds(after));
}

double measure_frequency(const Table& table, const std::string& signal,
                         const std::optional<std::string>& minus, double from, double to,
                         double threshold)
{
    check_inside(table, from, to, "frequency window");

    // Form the difference of a differential pair
    std::vector<double> values = table.column(signal);
    if (minus) {
        const auto& other = table.column(*minus);
        for (std::size_t i = 0; i < values.size(); ++i)
            values[i] -= other[i];
    }

    auto edges = edges_between(crossings(table.time, values, threshold, Slope::rising), from, to);
    if (edges.size() < 2)
        throw MeasError("fewer than two rising crossings of " + signal + " in the frequency window");
    return edge_frequency(edges);
}

}  // namespace pllmeas
