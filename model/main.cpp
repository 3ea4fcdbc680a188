// pllmodel command line
#include "loop_parts.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <time.h>

using namespace pllmodel;

namespace {

const char* const usage_text =
    "usage:\n"
    "  pllmodel PARAMS rows\n"
    "  pllmodel PARAMS step --code C (--vtune V | --above-lock DV) --lag-ps P --stop-ns T --out FILE\n"
    "  pllmodel PARAMS parameters\n"
    "\n"
    "PARAMS is a parameter file written by the model bench, or --nominal for the\n"
    "plan's values at 27 C. Figures go to stdout as name = number, progress to stderr.\n";

// Figures and bands
constexpr double target_hz = 16.0e9;
constexpr double settle_band = 10e-12;
constexpr double hold_after_settle = 300e-9;
constexpr double final_tail = 100e-9;
constexpr double ramp_time = 10e-3;
constexpr double lock_limit = 60e-6;
constexpr unsigned ctrl_enable = 0x01;
constexpr unsigned ctrl_track = 0x04;
constexpr unsigned ctrl_manual = 0x08;
constexpr unsigned ctrl_address = 0x0;
constexpr unsigned band_address = 0x2;
constexpr unsigned state_calibrate = 2;
constexpr unsigned state_failed = 5;

class UsageError : public ModelError {
public:
    using ModelError::ModelError;
};

void progress(const char* format, ...) __attribute__((format(printf, 1, 2)));

// Write each line in one call, so that lines from the ramp threads do not mix
void progress(const char* format, ...)
{
    char line[400];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(line, sizeof line, format, arguments);
    va_end(arguments);
    std::fprintf(stderr, "pllmodel: %s\n", line);
}

void figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// Processor time of the calling thread, since the ramps run in threads of their own
double cpu_seconds()
{
    timespec now{};
    if (clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0)
        throw ModelError("cannot read the thread's processor time");
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

double parse_number(const std::string& option, const std::string& word)
{
    double value = 0.0;
    const char* begin = word.data();
    const char* end = begin + word.size();
    if (begin != end && *begin == '+')
        ++begin;
    auto [next, error] = std::from_chars(begin, end, value);
    if (begin == end || error != std::errc() || next != end || !std::isfinite(value))
        throw UsageError(option + " needs a number, not '" + word + "'");
    return value;
}

// Final value, the mean over the tail
double final_error(const std::vector<PhaseSample>& samples, double end)
{
    double sum = 0.0;
    int count = 0;
    for (const PhaseSample& sample : samples)
        if (sample.time >= end - final_tail) {
            sum += sample.error;
            ++count;
        }
    if (count == 0)
        throw ModelError("no detector comparisons in the last 100 ns");
    return sum / count;
}

// Time after which the error stays within the band of its final value
double settling_time(const std::vector<PhaseSample>& samples, double final_value, double end)
{
    auto outside = [&](const PhaseSample& sample) { return std::fabs(sample.error - final_value) > settle_band; };
    auto last = std::find_if(samples.rbegin(), samples.rend(), outside);
    if (last == samples.rend())
        return samples.front().time;
    if (last == samples.rbegin())
        throw ModelError("the phase error is still outside the settling band at the last comparison");

    // Interpolate to the band edge on the side of that sample
    const PhaseSample& out = *last;
    const PhaseSample& in = *(last.base());
    double edge = out.error > final_value ? final_value + settle_band : final_value - settle_band;
    double settle = out.time + (edge - out.error) / (in.error - out.error) * (in.time - out.time);
    if (end - settle < hold_after_settle)
        throw ModelError("the run ends less than 300 ns after the phase error settles");
    return settle;
}

// Closed-loop bandwidth, peaking and phase margin over every band that holds 16.0 GHz, at the given trim codes
BandRows bandwidth_rows(const Parameters& p, const Oscillator& oscillator, const std::vector<int>& trims)
{
    BandRows rows = band_rows(p, oscillator, target_hz, trims);
    for (const BandLoop& loop : rows.loops)
        progress("%.0f C code %d trim %d: vtune %.3f V, Kvco %.1f MHz/V, pump gain %.1f uA, bandwidth %.3f MHz, "
                 "peaking %.3f dB, phase margin %.1f deg",
                 loop.point.temperature_c, loop.point.code, loop.trim, loop.point.vtune, loop.point.kvco / 1e6,
                 loop.pump_gain * 1e6, loop.response.bandwidth_hz / 1e6, loop.response.peaking_db,
                 loop.response.phase_margin_deg);
    return rows;
}

// Event model against the linear loop after the same start lag
double time_check(const Parameters& p, const LoopPoint& point, double& cpu)
{
    const double lag = 50e-12;
    const int cycles = 750;
    progress("time-domain check: code %d at %.0f C, fb %.0f ps late, %d cycles", point.code, point.temperature_c,
             lag * 1e12, cycles);

    double start = cpu_seconds();
    LoopModel model(p, point.temperature_c);
    Controls controls;
    controls.bank = static_cast<unsigned>(point.code);
    controls.pd_n = true;
    controls.cp_en = true;
    model.override_controls(controls);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    double edge = model.set_loop_state(point.vtune, p.pump_offset_s + lag);
    model.run_for(edge - model.time() + cycles * reference_period + 1e-9);
    cpu = cpu_seconds() - start;

    // Compare cycle by cycle, the event model measured from its static error
    std::vector<double> linear = linear_step(p, point.kvco, pump_gain_at(p, point.vtune), lag, cycles);
    double offset = final_error(samples, model.time());
    double worst = 0.0;
    for (std::size_t k = 0; k < samples.size() && k < linear.size(); ++k)
        worst = std::max(worst, std::fabs(samples[k].error - offset - linear[k]));
    return 100 * worst / lag;
}

// Bring pll_ctrl to ACQUIRE in a manual band, which turns the pump on
void start_manual_band(LoopModel& model, unsigned code)
{
    model.write_register(band_address, code);
    model.write_register(ctrl_address, ctrl_enable | ctrl_manual);
    for (int i = 0; i < 2000 && !model.controls().cp_en; ++i)
        model.run_clk125(1);
    if (!model.controls().cp_en || model.bank() != code)
        throw ModelError("pll_ctrl does not turn the pump on in manual band " + std::to_string(code));
}

// Lock time from the entry to CALIBRATE
double lock_time(const Parameters& p, double temperature)
{
    LoopModel model(p, temperature);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    model.write_register(ctrl_address, ctrl_enable | ctrl_track);

    // Wait for CALIBRATE
    unsigned state = 0;
    for (int i = 0; i < 2000 && state != state_calibrate; ++i)
        state = model.state();
    if (state != state_calibrate)
        throw ModelError("pll_ctrl does not reach CALIBRATE at " + std::to_string(temperature) + " C");
    double calibrate = model.time();

    // Wait for lock, one clk125 cycle at a time
    while (!model.lock()) {
        if (model.time() - calibrate > lock_limit)
            throw ModelError("no lock within 60 us of calibration at " + std::to_string(temperature) + " C");
        model.run_clk125(1);
    }
    double locked = model.time();
    unsigned status = model.read_register(1);
    if (((status >> 5) & 7) == state_failed)
        throw ModelError("pll_ctrl went to FAILED at " + std::to_string(temperature) + " C");

    // Run on so that the settling point has a tail behind it
    model.run_for(std::max(5e-6, calibrate + 30e-6 - model.time()));
    if (!model.lock() || model.watch().lol_rises > 0)
        throw ModelError("lock was lost after it was flagged at " + std::to_string(temperature) + " C");
    std::vector<PhaseSample> after;
    for (const PhaseSample& sample : samples)
        if (sample.time >= calibrate)
            after.push_back(sample);
    double settled = settling_time(after, final_error(after, model.time()), model.time());

    progress("%.0f C: calibration from %.3f us, lock flagged after %.3f us, phase settled after %.3f us, band %u",
             temperature, calibrate * 1e6, (locked - calibrate) * 1e6, (settled - calibrate) * 1e6, model.bank());
    return std::max(locked, settled) - calibrate;
}

// Calibrate and lock at one end, then ramp to the other in 10 ms
struct RampResult {
    long lol_flags;
    double vtune_min;
    double vtune_max;
    double cpu;
};

RampResult temperature_ramp(const Parameters& p, double from, double to)
{
    LoopModel model(p, from);
    model.write_register(ctrl_address, ctrl_enable | ctrl_track);
    double start = model.time();
    while (!model.lock()) {
        if (model.time() - start > lock_limit + 10e-6)
            throw ModelError("no lock before the ramp at " + std::to_string(from) + " C");
        model.run_clk125(1);
    }
    model.run_for(5e-6);
    const char* name = to > from ? "ramp up" : "ramp down";
    progress("%s from %.0f C: locked in band %u at vtune %.3f V", name, from, model.bank(), model.vtune());

    // Ramp in steps of 1 ms
    model.reset_watch();
    model.set_temperature_ramp((to - from) / ramp_time, to);
    double cpu_start = cpu_seconds();
    for (int ms = 1; ms <= 10; ++ms) {
        model.run_for(1e-3);
        progress("%s %2d ms: %.1f C, band %u, vtune %.3f V, lock %d, lol flags %ld", name, ms, model.temperature_c(),
                 model.bank(), model.vtune(), model.lock(), model.watch().lol_rises);
    }
    double cpu = cpu_seconds() - cpu_start;
    const Watch& watch = model.watch();
    return {watch.lol_rises, watch.vtune_min, watch.vtune_max, cpu};
}

int command_rows(const Parameters& p)
{
    if (!p.window_given)
        throw ModelError("rows needs window_low_v, window_high_v and window_hysteresis_v, which the ramps track on");
    Oscillator oscillator(p);
    double span = p.vtune_max_v - p.vtune_min_v;
    auto percent = [&](double v) { return 100 * (v - p.vtune_min_v) / span; };

    // Ramps both ways in two threads beside the rest
    // Each LoopModel has its own Verilator context and no state is shared, so the runs are independent.
    auto rising_run = std::async(std::launch::async, temperature_ramp, std::cref(p), -40.0, 125.0);
    auto falling_run = std::async(std::launch::async, temperature_ramp, std::cref(p), 125.0, -40.0);

    // Linear loop over the bands, at trim code 0 and then at every trim code
    progress("corner %s: closed-loop response of every band at 16.0 GHz", p.corner.c_str());
    BandRows bandwidth = bandwidth_rows(p, oscillator, {0});
    progress("corner %s: the same at every trim code, with ratios %.4f, %.4f, %.4f and %.4f", p.corner.c_str(),
             p.pump_trim[0], p.pump_trim[1], p.pump_trim[2], p.pump_trim[3]);
    BandRows trimmed = bandwidth_rows(p, oscillator, {0, 1, 2, 3});
    double cpu_step = 0.0;
    double check = time_check(p, bandwidth.widest.point, cpu_step);
    progress("time-domain check: event model within %.2f%% of the 50 ps step from the linear loop", check);

    // Lock time at both ends
    double lock = 0.0;
    for (double temperature : {-40.0, 125.0})
        lock = std::max(lock, lock_time(p, temperature));

    // Wait for the ramps
    RampResult rising = rising_run.get();
    RampResult falling = falling_run.get();
    progress("benchmark: 10 ms of loop took %.2f s of CPU, the 1.5 us step run %.3f s", rising.cpu, cpu_step);

    figure("bandwidth_min_mhz", bandwidth.narrowest.response.bandwidth_hz / 1e6);
    figure("bandwidth_max_mhz", bandwidth.widest.response.bandwidth_hz / 1e6);
    figure("peaking_db", bandwidth.peaking_db);
    figure("phase_margin_low_band_deg", bandwidth.narrowest.response.phase_margin_deg);
    figure("phase_margin_high_band_deg", bandwidth.widest.response.phase_margin_deg);
    figure("trim_bandwidth_min_mhz", trimmed.narrowest.response.bandwidth_hz / 1e6);
    figure("trim_bandwidth_max_mhz", trimmed.widest.response.bandwidth_hz / 1e6);
    figure("trim_peaking_db", trimmed.peaking_db);
    figure("time_check_pct", check);
    figure("lock_us", lock * 1e6);
    figure("ramp_lol_flags", static_cast<double>(rising.lol_flags + falling.lol_flags));
    figure("ramp_vtune_min_pct", percent(std::min(rising.vtune_min, falling.vtune_min)));
    figure("ramp_vtune_max_pct", percent(std::max(rising.vtune_max, falling.vtune_max)));
    figure("cpu_10ms_s", rising.cpu);
    figure("cpu_step_s", cpu_step);
    figure("cpu_ratio", rising.cpu / ramp_time);
    return 0;
}

int command_step(const Parameters& p, const std::map<std::string, std::string>& options)
{
    auto need = [&](const std::string& name) {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError("step needs --" + name);
        return found->second;
    };
    double code = parse_number("--code", need("code"));
    if (code != std::floor(code) || code < 0 || code >= band_count)
        throw UsageError("--code needs an integer from 0 to 31");
    // Start at a given vtune, or at a height above this band's own 16.0 GHz point
    bool given = options.count("vtune") != 0;
    if (given == (options.count("above-lock") != 0))
        throw UsageError("step needs one of --vtune and --above-lock");
    double vtune = 0.0;
    if (given) {
        vtune = parse_number("--vtune", need("vtune"));
    } else {
        double above = parse_number("--above-lock", need("above-lock"));
        Oscillator oscillator(p);
        std::vector<LoopPoint> points = loop_points(oscillator, target_hz, p.temperature_c, p.vtune_min_v, p.vtune_max_v);
        auto point = std::find_if(points.begin(), points.end(), [&](const LoopPoint& x) { return x.code == code; });
        if (point == points.end())
            throw ModelError("code " + std::to_string(static_cast<int>(code)) + " does not reach 16.0 GHz at " +
                             std::to_string(p.temperature_c) + " C");
        vtune = point->vtune + above;
        progress("step: code %.0f reaches 16.0 GHz at %.4f V", code, point->vtune);
        figure("lock_vtune_v", point->vtune);
    }
    double lag = parse_number("--lag-ps", need("lag-ps")) * 1e-12;
    double stop = parse_number("--stop-ns", need("stop-ns")) * 1e-9;
    std::string out = need("out");
    if (stop <= 0)
        throw UsageError("--stop-ns needs a positive time");

    // Close the loop from the start in the given band
    progress("step: code %.0f, vtune %.4f V, fb %.1f ps late, %.0f ns at %.1f C", code, vtune, lag * 1e12,
             stop * 1e9, p.temperature_c);
    double cpu_start = cpu_seconds();
    LoopModel model(p, p.temperature_c);
    start_manual_band(model, static_cast<unsigned>(code));
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    double start = model.set_loop_state(vtune, lag);
    model.run_for(start + stop - model.time());
    progress("step: %zu comparisons in %.3f s of CPU", samples.size(), cpu_seconds() - cpu_start);

    // Write the phase error of each reference cycle
    if (samples.empty() || std::fabs(samples.front().time - start) > 1e-15)
        throw ModelError("the run made no detector comparison at its first reference edge");
    std::ofstream file(out);
    if (!file)
        throw ModelError("cannot write " + out);
    file << "time_ns phase_error_ps\n";
    char line[80];
    for (const PhaseSample& sample : samples) {
        std::snprintf(line, sizeof line, "%.4f %.4f\n", (sample.time - start) * 1e9, sample.error * 1e12);
        file << line;
    }
    file.close();
    if (!file)
        throw ModelError("cannot write " + out);
    figure("comparisons", static_cast<double>(samples.size()));
    return 0;
}

int run(int argc, char** argv)
{
    if (argc < 3)
        throw UsageError("pllmodel needs PARAMS and a command");
    std::string source = argv[1];
    std::string command = argv[2];

    // Options of the step command
    std::map<std::string, std::string> options;
    for (int i = 3; i < argc; i += 2) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0 || i + 1 >= argc)
            throw UsageError("expected --NAME VALUE, not '" + word + "'");
        if (!options.emplace(word.substr(2), argv[i + 1]).second)
            throw UsageError(word + " is given twice");
    }
    const char* known[] = {"code", "vtune", "above-lock", "lag-ps", "stop-ns", "out"};
    for (const auto& [name, value] : options)
        if (command != "step" || std::find(std::begin(known), std::end(known), name) == std::end(known))
            throw UsageError("unknown option --" + name + " for " + command);

    Parameters parameters = source == "--nominal" ? nominal_parameters() : read_parameters(source);
    if (command == "rows")
        return command_rows(parameters);
    if (command == "step")
        return command_step(parameters, options);
    if (command == "parameters") {
        write_parameters(std::cout, parameters);
        return 0;
    }
    throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "pllmodel: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmodel: error: %s\n", error.what());
        return 1;
    }
}
