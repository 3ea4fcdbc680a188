// Phase step response
#include "pllmeas.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace pllmeas {

namespace {

bool parse_field(const std::string& word, double& value)
{
    const char* begin = word.data();
    const char* end = begin + word.size();
    if (begin != end && *begin == '+')
        ++begin;
    auto [next, error] = std::from_chars(begin, end, value);
    return begin != end && error == std::errc() && next == end && std::isfinite(value);
}

// Relative difference in percent, against the larger of the reference and a floor
double relative_error(double value, double reference, double floor)
{
    return 100.0 * std::fabs(value - reference) / std::max(std::fabs(reference), floor);
}

}  // namespace

std::vector<PhaseSample> read_phase_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot open " + path);

    std::vector<PhaseSample> samples;
    std::string line;
    bool header = false;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string time_word, error_word, extra;
        if (!(words >> time_word) || time_word[0] == '#')
            continue;
        auto where = path + " line " + std::to_string(number);

        // Require the header before the rows
        if (!header) {
            if (time_word != "time_ns" || !(words >> error_word) || error_word != "phase_error_ps" || words >> extra)
                throw MeasError(where + ": the header must be 'time_ns phase_error_ps'");
            header = true;
            continue;
        }

        double time = 0.0, error = 0.0;
        if (!(words >> error_word) || words >> extra || !parse_field(time_word, time) || !parse_field(error_word, error))
            throw MeasError(where + ": a row needs two numbers, time in ns and phase error in ps");
        if (!samples.empty() && time * 1e-9 <= samples.back().time)
            throw MeasError(where + ": time does not increase");
        samples.push_back({time * 1e-9, error * 1e-12});
    }
    if (!header)
        throw MeasError(path + ": no header line 'time_ns phase_error_ps'");
    if (samples.size() < 2)
        throw MeasError(path + ": fewer than two rows");
    return samples;
}

ResponseFigures measure_response(const std::vector<PhaseSample>& samples, double tail)
{
    if (samples.size() < 2)
        throw MeasError("fewer than two phase comparisons");
    double origin = samples.front().time;
    double end = samples.back().time;
    if (end - origin < tail)
        throw MeasError("the comparisons span " + nanoseconds(end - origin) + ", less than the tail of " +
                        nanoseconds(tail));

    // Take the final value over the tail and the step from the first comparison
    ResponseFigures figures{};
    figures.initial = samples.front().error;
    figures.final_value = mean_phase_error(samples, end - tail, end);
    double step = figures.initial - figures.final_value;
    if (std::fabs(step) <= settle_band)
        throw MeasError("the first phase error of " + picoseconds(figures.initial) + " lies within " +
                        picoseconds(settle_band) + " of the final value, so the run holds no step");

    // Find the largest excursion beyond the final value, on the side away from the start
    // The tail is left out, because its scatter lies on both sides of its own mean and would
    // turn a response without overshoot into one with a tiny late peak.
    double direction = step > 0.0 ? 1.0 : -1.0;
    for (const auto& sample : samples) {
        if (sample.time >= end - tail)
            break;
        double excursion = direction * (figures.final_value - sample.error);
        if (excursion > figures.peak) {
            figures.peak = excursion;
            figures.peak_time = sample.time - origin;
        }
    }

    double settled = settling_point(samples, origin, figures.final_value, settle_band);
    if (end - settled < hold_after_settle)
        throw MeasError("the comparisons end " + nanoseconds(end - settled) + " after the phase error settles at " +
                        nanoseconds(settled - origin) + ", at least " + nanoseconds(hold_after_settle) +
                        " are needed");
    figures.settle = settled - origin;
    return figures;
}

ResponseComparison compare_responses(const ResponseFigures& transistor, const ResponseFigures& model)
{
    ResponseComparison comparison{};
    comparison.peak_error = relative_error(model.peak, transistor.peak, settle_band);
    comparison.settle_error = relative_error(model.settle, transistor.settle, reference_period);
    comparison.worst = std::max(comparison.peak_error, comparison.settle_error);

    // Time the peaks only where both overshoot by more than the settling band, since a smaller
    // excursion is the scatter about the final value and its time means nothing.
    if (transistor.peak >= settle_band && model.peak >= settle_band) {
        comparison.peak_time_error = relative_error(*model.peak_time, *transistor.peak_time, reference_period);
        comparison.worst = std::max(comparison.worst, *comparison.peak_time_error);
    }
    return comparison;
}

}  // namespace pllmeas
