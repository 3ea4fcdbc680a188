// Edges, pairing and settling
#include "pllmeas.h"

#include <algorithm>
#include <cmath>

namespace pllmeas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Slope slope)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = values[i - 1] - threshold;
        double after = values[i] - threshold;
        bool crossed = slope == Slope::rising ? (before < 0.0 && after >= 0.0)
                                              : (before > 0.0 && after <= 0.0);
        if (!crossed)
            continue;

        // Interpolate linearly between the two points
        double fraction = before / (before - after);
        edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return edges;
}

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    auto last = std::upper_bound(first, edges.end(), to);
    return std::vector<double>(first, last);
}

std::vector<PhaseSample> pair_edges(const std::vector<double>& ref_edges,
                                    const std::vector<double>& fb_edges)
{
    std::vector<PhaseSample> samples;
    if (fb_edges.empty())
        return samples;

    for (double ref : ref_edges) {
        // Skip ref edges outside the span of fb edges, because their true
        // partner may lie beyond the run and the nearest one is a cycle off.
        if (ref < fb_edges.front() || ref > fb_edges.back())
            continue;

        // Take the nearer of the fb edges either side
        auto later = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
        double fb = *later;
        if (later != fb_edges.begin() && ref - *(later - 1) < *later - ref)
            fb = *(later - 1);

        samples.push_back({ref, fb - ref});
    }
    return samples;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    if (t <= time.front())
        return values.front();
    if (t >= time.back())
        return values.back();

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

// Integrate the piecewise-linear waveform, since ngspice steps are uneven
// and a plain mean of the points would weight the busy parts of a cycle.
double time_average(const std::vector<double>& time, const std::vector<double>& values, double from,
                    double to)
{
    if (!(to > from) || from < time.front() || to > time.back())
        throw MeasError("averaging window is outside the data");

    double area = 0.0;
    double t_previous = from;
    double v_previous = value_at(time, values, from);
    auto first = std::upper_bound(time.begin(), time.end(), from);
    for (std::size_t i = static_cast<std::size_t>(first - time.begin()); i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (values[i] + v_previous) * (time[i] - t_previous);
        t_previous = time[i];
        v_previous = values[i];
    }
    area += 0.5 * (value_at(time, values, to) + v_previous) * (to - t_previous);
    return area / (to - from);
}

double mean_phase_error(const std::vector<PhaseSample>& samples, double from, double to)
{
    double sum = 0.0;
    std::size_t count = 0;
    for (const auto& sample : samples) {
        if (sample.time >= from && sample.time <= to) {
            sum += sample.error;
            ++count;
        }
    }
    if (count < 2)
        throw MeasError("too few paired ref and fb edges to average the final phase error");
    return sum / static_cast<double>(count);
}

double edge_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasError("too few edges to measure a frequency");
    return static_cast<double>(edges.size() - 1) / (edges.back() - edges.front());
}

double settling_point(const std::vector<PhaseSample>& samples, double from, double final_error,
                      double band)
{
    auto first = std::lower_bound(samples.begin(), samples.end(), from,
                                  [](const PhaseSample& sample, double t) { return sample.time < t; });
    if (first == samples.end())
        throw MeasError("no paired ref and fb edges after the start time");

    // Find the last sample outside the band
    auto outside = [&](const PhaseSample& sample) { return std::fabs(sample.error - final_error) > band; };
    auto last = std::find_if(samples.rbegin(), std::make_reverse_iterator(first), outside);
    if (last == std::make_reverse_iterator(first))
        return from;
    if (last == samples.rbegin())
        throw MeasError("the phase error is still outside the settling band at the last ref edge");

    // Interpolate to the band edge on the side of that sample
    const PhaseSample& out = *last;
    const PhaseSample& in = *(last.base());
    double edge = out.error > final_error ? final_error + band : final_error - band;
    double fraction = (edge - out.error) / (in.error - out.error);
    return out.time + fraction * (in.time - out.time);
}

}  // namespace pllmeas
