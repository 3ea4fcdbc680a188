// Lock, step, in-lock, edge and frequency figures
#include "pllmeas.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace pllmeas {

std::string nanoseconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3f ns", seconds * 1e9);
    return text;
}

std::string picoseconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
    return text;
}

namespace {

std::string millivolts(double volts)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4f mV", volts * 1e3);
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

// Find the phase error of largest magnitude from a time on
const PhaseSample& largest_error(const std::vector<PhaseSample>& samples, double from)
{
    const PhaseSample* peak = nullptr;
    for (const auto& sample : samples)
        if (sample.time >= from && (!peak || std::fabs(sample.error) > std::fabs(peak->error)))
            peak = &sample;
    if (!peak)
        throw MeasError("no paired ref and fb edges after " + nanoseconds(from));
    return *peak;
}

// Form the difference of a differential pair
std::vector<double> difference(const Table& table, const std::string& signal,
                               const std::optional<std::string>& minus)
{
    std::vector<double> values = table.column(signal);
    if (minus) {
        const auto& other = table.column(*minus);
        for (std::size_t i = 0; i < values.size(); ++i)
            values[i] -= other[i];
    }
    return values;
}

// Take the magnitude of the mean, because ngspice gives a source that
// delivers power a negative current.
double supply_power(const Table& table, const std::vector<Supply>& supplies, double from, double to)
{
    double power = 0.0;
    for (const auto& supply : supplies) {
        double current = time_average(table.time, table.column(supply.current), from, to);
        power += supply.volts * std::fabs(current);
    }
    return power;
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
    const PhaseSample& peak = largest_error(samples, setup.start);
    figures.peak_phase = peak.error;
    figures.peak_time = peak.time - setup.start;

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
        figures.power = supply_power(table, setup.supplies, periods.front(), periods.back());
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
    const PhaseSample& peak = largest_error(samples, setup.at);
    figures.peak_phase = peak.error;
    figures.peak_time = peak.time - setup.at;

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

// Count tank cycles up to a time, with the fraction of the cycle under way
// The converter's delay drifts by a few ps in the first cycles, so a whole-edge count between two fb edges can
// take in one tank edge too many; the fractional count follows the divider itself.
static double tank_cycles(const std::vector<double>& tank_edges, double time)
{
    if (tank_edges.size() < 2)
        throw MeasError("the tank has fewer than two rising crossings");

    // Extrapolate by one period at either end of the data
    auto next = std::lower_bound(tank_edges.begin(), tank_edges.end(), time);
    if (next == tank_edges.begin())
        ++next;
    else if (next == tank_edges.end())
        --next;
    auto index = static_cast<double>(next - tank_edges.begin()) - 1.0;
    return index + (time - *(next - 1)) / (*next - *(next - 1));
}

InlockFigures measure_inlock(const Table& table, const InlockSetup& setup)
{
    check_inside(table, setup.start, table.end(), "in-lock window");

    // Take the clock edges after the start
    auto ref_edges = crossings(table.time, table.column(setup.ref), setup.threshold, Slope::rising);
    auto fb_edges = crossings(table.time, table.column(setup.fb), setup.threshold, Slope::rising);
    auto ref_after = edges_between(ref_edges, setup.start, table.end());
    auto fb_after = edges_between(fb_edges, setup.start, table.end());
    if (fb_after.size() < 3)
        throw MeasError(setup.fb + " has " + std::to_string(fb_after.size()) + " rising crossings after " +
                        nanoseconds(setup.start) + ", at least 3 are needed to count oscillator cycles");

    // Require four ref edges, so the first and last vtune windows do not overlap
    if (ref_after.size() < 4)
        throw MeasError(setup.ref + " has " + std::to_string(ref_after.size()) + " rising crossings after " +
                        nanoseconds(setup.start) + ", at least 4 are needed to compare vtune");

    // Count oscillator cycles per fb cycle
    auto tank = difference(table, setup.tank, setup.tank_minus);
    auto tank_edges = crossings(table.time, tank, 0.0, Slope::rising);
    InlockFigures figures{};
    figures.count = (tank_cycles(tank_edges, fb_after.back()) - tank_cycles(tank_edges, fb_after.front())) /
                    static_cast<double>(fb_after.size() - 1);

    // Take the first and last paired cycles
    auto samples = pair_edges(ref_edges, fb_edges);
    auto paired = std::lower_bound(samples.begin(), samples.end(), setup.start,
                                   [](const PhaseSample& sample, double t) { return sample.time < t; });
    if (paired == samples.end())
        throw MeasError("no paired ref and fb edges after the start time");
    figures.initial_phase = paired->error;
    figures.final_phase = samples.back().error;

    if (!setup.supplies.empty())
        figures.power = supply_power(table, setup.supplies, ref_after.front(), ref_after.back());
    if (!setup.vtune)
        return figures;

    // Compare vtune at the end with the first ref period
    const auto& vtune = table.column(*setup.vtune);
    std::size_t last_edge = ref_after.size() - 1;
    double early = time_average(table.time, vtune, ref_after[0], ref_after[1]);
    double late = time_average(table.time, vtune, ref_after[last_edge - 2], ref_after[last_edge]);
    double change = late - early;
    figures.vtune_change = change;

    // Refuse a run too close to lock to show the sign
    if (std::fabs(figures.initial_phase) < sign_phase_floor)
        throw MeasError("initial phase error of " + picoseconds(figures.initial_phase) + " is under " +
                        picoseconds(sign_phase_floor) + ", so the run does not test the correction sign");
    if (std::fabs(change) < sign_vtune_floor)
        throw MeasError("vtune change of " + millivolts(change) + " is under " + millivolts(sign_vtune_floor) +
                        ", so the run does not test the correction sign");

    // A lagging fb must raise vtune, since a higher vtune gives a higher frequency
    bool raised = change > 0.0;
    bool lagging = figures.initial_phase > 0.0;
    figures.correction_sign = raised == lagging ? 1 : -1;
    return figures;
}

namespace {

RunCorrection measure_run_correction(const Table& table, const CorrectionSetup& setup)
{
    check_inside(table, setup.start, table.end(), "correction window");

    // Number the ref periods from the first edge after the start
    auto ref_edges = crossings(table.time, table.column(setup.ref), setup.threshold, Slope::rising);
    auto fb_edges = crossings(table.time, table.column(setup.fb), setup.threshold, Slope::rising);
    auto ref_after = edges_between(ref_edges, setup.start, table.end());
    std::size_t needed = correction_last_cycle + 1;
    if (ref_after.size() < needed)
        throw MeasError(table.path + ": " + setup.ref + " has " + std::to_string(ref_after.size()) +
                        " rising crossings after " + nanoseconds(setup.start) + ", at least " +
                        std::to_string(needed) + " are needed to reach the end of cycle " +
                        std::to_string(correction_last_cycle));

    auto samples = pair_edges(ref_edges, fb_edges);
    auto paired = std::lower_bound(samples.begin(), samples.end(), setup.start,
                                   [](const PhaseSample& sample, double t) { return sample.time < t; });
    if (paired == samples.end())
        throw MeasError(table.path + ": no paired ref and fb edges after the start time");

    // Average the node over the first and last cycles of the span
    const auto& node = table.column(setup.node);
    auto cycle_mean = [&](int cycle) {
        std::size_t begin = static_cast<std::size_t>(cycle - 1);
        return time_average(table.time, node, ref_after[begin], ref_after[begin + 1]);
    };
    return {paired->error, cycle_mean(correction_last_cycle) - cycle_mean(correction_first_cycle)};
}

}  // namespace

CorrectionFigures measure_correction(const Table& lagging, const Table& leading, const CorrectionSetup& setup)
{
    CorrectionFigures figures{};
    figures.lagging = measure_run_correction(lagging, setup);
    figures.leading = measure_run_correction(leading, setup);

    // Refuse runs whose start phases do not differ in the stated order
    double separation = figures.lagging.initial_phase - figures.leading.initial_phase;
    if (separation < sign_phase_floor)
        throw MeasError("the lagging run starts " + picoseconds(separation) + " later than the leading run, at least " +
                        picoseconds(sign_phase_floor) + " are needed to test the correction sign");

    figures.difference = figures.lagging.rise - figures.leading.rise;
    if (std::fabs(figures.difference) < sign_vtune_floor)
        throw MeasError("the two runs move " + setup.node + " by " + millivolts(figures.difference) +
                        " apart, under " + millivolts(sign_vtune_floor) + ", so they do not test the correction sign");

    // The later fb must charge the filter more
    figures.correction_sign = figures.difference > 0.0 ? 1 : -1;
    return figures;
}

std::vector<Cycle> measure_cycles(const Table& table, const CycleSetup& setup)
{
    check_inside(table, setup.start, table.end(), "cycle window");
    auto ref_edges = crossings(table.time, table.column(setup.ref), setup.threshold, Slope::rising);
    auto fb_edges = crossings(table.time, table.column(setup.fb), setup.threshold, Slope::rising);
    auto tank_edges = crossings(table.time, difference(table, setup.tank, setup.tank_minus), 0.0, Slope::rising);
    auto divider_edges =
        crossings(table.time, difference(table, setup.divider, setup.divider_minus), 0.0, Slope::rising);
    auto samples = pair_edges(ref_edges, fb_edges);
    auto first_ref = std::lower_bound(ref_edges.begin(), ref_edges.end(), setup.start);

    // Take a pulse width as the area of a logic pulse over its full level
    double logic_high = 2.0 * setup.threshold;
    auto pulse_width = [&](const std::string& name, double from) {
        double to = std::min(from + 2e-9, table.end());
        from = std::max(from, table.start());
        return time_average(table.time, table.column(name), from, to) * (to - from) / logic_high;
    };

    std::vector<Cycle> cycles;
    for (const auto& sample : samples) {
        if (sample.time < setup.start)
            continue;
        double fb_edge = sample.time + sample.error;
        // Number the cycle by its ref edge, counted from the first after the start
        Cycle cycle{};
        cycle.number = static_cast<int>(std::lower_bound(first_ref, ref_edges.end(), sample.time) - first_ref) + 1;
        cycle.ref_edge = sample.time;
        cycle.phase_error = sample.error;

        // Count the tank over the fb period that ends at this edge
        auto previous = std::lower_bound(fb_edges.begin(), fb_edges.end(), fb_edge);
        double from = previous == fb_edges.begin() ? setup.start : std::max(setup.start, *(previous - 1));
        auto tank = edges_between(tank_edges, from, fb_edge);
        if (tank.size() < 2)
            throw MeasError("fewer than two tank crossings in the fb period ending at " + nanoseconds(fb_edge));
        cycle.tank_frequency = edge_frequency(tank);

        // Time the converter from the last divider crossing
        auto divider = std::lower_bound(divider_edges.begin(), divider_edges.end(), fb_edge);
        if (divider == divider_edges.begin())
            throw MeasError("no divider crossing before the fb edge at " + nanoseconds(fb_edge));
        cycle.converter_delay = fb_edge - *(divider - 1);

        // Integrate the detector outputs from just before the earlier edge
        double pulse_from = std::min(sample.time, fb_edge) - 0.5e-9;
        if (setup.up)
            cycle.up_width = pulse_width(*setup.up, pulse_from);
        if (setup.dn)
            cycle.dn_width = pulse_width(*setup.dn, pulse_from);
        if (setup.node)
            cycle.node = value_at(table.time, table.column(*setup.node), sample.time);
        cycles.push_back(cycle);
    }
    if (cycles.empty())
        throw MeasError("no paired ref and fb edges after " + nanoseconds(setup.start));
    return cycles;
}

std::vector<PhaseSample> measure_phase(const Table& table, const PhaseSetup& setup)
{
    check_inside(table, setup.start, table.end(), "phase window");
    auto ref_edges = edges_between(crossings(table.time, table.column(setup.ref), setup.threshold, Slope::rising),
                                   setup.start, table.end());
    auto fb_edges = crossings(table.time, table.column(setup.fb), setup.threshold, Slope::rising);
    if (ref_edges.size() < 2)
        throw MeasError(setup.ref + " has fewer than two rising crossings after " + nanoseconds(setup.start));
    if (fb_edges.empty())
        throw MeasError(setup.fb + " has no rising crossing of the threshold");
    auto samples = pair_edges(ref_edges, fb_edges);

    // Pair a first ref edge that comes before every fb edge with the first fb edge, when that edge follows
    // within half a ref period. The loop starts with fb idle, so that fb edge answers the first comparison.
    double half_period = (ref_edges[1] - ref_edges[0]) / 2;
    double first_gap = fb_edges.front() - ref_edges.front();
    if (first_gap > 0.0 && first_gap < half_period)
        samples.insert(samples.begin(), PhaseSample{ref_edges.front(), first_gap});

    if (samples.empty())
        throw MeasError("no paired ref and fb edges after " + nanoseconds(setup.start));
    if (samples.front().time != ref_edges.front())
        throw MeasError("the first ref edge after the start, at " + nanoseconds(ref_edges.front()) +
                        ", has no fb edge within half a ref period");
    return samples;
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
    auto values = difference(table, signal, minus);
    auto edges = edges_between(crossings(table.time, values, threshold, Slope::rising), from, to);
    if (edges.size() < 2)
        throw MeasError("fewer than two rising crossings of " + signal + " in the frequency window");
    return edge_frequency(edges);
}

}  // namespace pllmeas
