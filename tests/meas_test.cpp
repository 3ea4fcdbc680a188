// pllmeas tests on synthetic waveforms
#include "pllmeas.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <random>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double pi = 3.14159265358979323846;

// Clock shape of the synthetic loop
constexpr double ref_period = 2 * ns;
constexpr double ref_first = 0.5 * ns;
constexpr double ref_high = 1.0 * ns;
constexpr double fb_high = 0.8 * ns;
constexpr double edge_time = 50 * ps;
constexpr double logic_high = 1.2;

int passed = 0;
int failed = 0;
std::string folder;
std::string pllmeas_path = "build/bin/pllmeas";

// Result bookkeeping
void check(bool ok, const std::string& label, const std::string& detail)
{
    std::printf("  %s  %s: %s\n", ok ? "pass" : "FAIL", label.c_str(), detail.c_str());
    std::fflush(stdout);
    ++(ok ? passed : failed);
}

void check_near(const std::string& label, std::optional<double> measured, double expected, double tolerance)
{
    char detail[160];
    if (!measured) {
        std::snprintf(detail, sizeof detail, "no value (expected %.6g)", expected);
        check(false, label, detail);
        return;
    }
    std::snprintf(detail, sizeof detail, "%.6g (expected %.6g within %.3g)", *measured, expected, tolerance);
    check(std::fabs(*measured - expected) <= tolerance, label, detail);
}

void begin_case(const std::string& name)
{
    std::printf("case %s\n", name.c_str());
    std::fflush(stdout);
}

// Piecewise-linear waveform
struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v)
    {
        time.push_back(t);
        value.push_back(v);
    }

    double at(double t) const
    {
        if (t <= time.front())
            return value.front();
        if (t >= time.back())
            return value.back();
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        std::size_t i = static_cast<std::size_t>(upper - time.begin());
        double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return value[i - 1] + fraction * (value[i] - value[i - 1]);
    }
};

// Build a clock whose ramps are centered on the given rising edges
Pwl clock_wave(const std::vector<double>& rising, double high_time)
{
    Pwl wave;
    for (double edge : rising) {
        wave.add(edge - edge_time / 2, 0.0);
        wave.add(edge + edge_time / 2, logic_high);
        wave.add(edge + high_time - edge_time / 2, logic_high);
        wave.add(edge + high_time + edge_time / 2, 0.0);
    }
    return wave;
}

std::vector<double> ref_edges(double end)
{
    std::vector<double> edges;
    for (double t = ref_first; t < end + ref_period; t += ref_period)
        edges.push_back(t);
    return edges;
}

// Make an uneven time grid that is four times denser while ref is low, so
// a mean that ignores the step widths lands well away from the true one.
// Every ramp corner is kept as a grid point, so the data is exactly linear
// between points.
std::vector<double> loop_grid(double end, const Pwl& ref, const std::vector<const Pwl*>& waves,
                              double step = 10 * ps)
{
    // Collect the ramp corners
    std::vector<double> corners;
    for (const Pwl* wave : waves)
        for (double t : wave->time)
            if (t > 0.0 && t < end)
                corners.push_back(t);
    std::sort(corners.begin(), corners.end());

    // Keep points at least 1 ps apart, which the 9-digit format can tell apart
    auto clear_of = [](const std::vector<double>& sorted, double t) {
        auto next = std::lower_bound(sorted.begin(), sorted.end(), t);
        bool after_clear = next == sorted.end() || *next - t >= 1 * ps;
        bool before_clear = next == sorted.begin() || t - *(next - 1) >= 1 * ps;
        return after_clear && before_clear;
    };
    std::vector<double> grid;
    for (double t : corners)
        if (grid.empty() || t - grid.back() >= 1 * ps)
            grid.push_back(t);
    std::vector<double> kept_corners = grid;

    // Add the uneven base steps between the corners
    std::mt19937 random(1234);
    std::uniform_real_distribution<double> jitter(0.7, 1.3);
    for (double t = 0.0; t < end; t += (ref.at(t) < logic_high / 2 ? step : 4 * step) * jitter(random))
        if (clear_of(kept_corners, t))
            grid.push_back(t);
    if (clear_of(kept_corners, end))
        grid.push_back(end);
    std::sort(grid.begin(), grid.end());
    return grid;
}

struct Column {
    std::string name;
    std::function<double(double)> value;
};

// Write a file the way ngspice wrdata does
void write_wrdata(const std::string& path, const std::vector<double>& time, const std::vector<Column>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::perror(path.c_str());
        std::exit(2);
    }
    std::fprintf(file, " %-15s", "time");
    for (const auto& column : columns)
        std::fprintf(file, " %-15s", column.name.c_str());
    std::fputs("\n", file);
    for (double t : time) {
        std::fprintf(file, "% .8e ", t);
        for (const auto& column : columns)
            std::fprintf(file, "% .8e ", column.value(t));
        std::fputs("\n", file);
    }
    std::fclose(file);
}

// Draw ref and fb with a given fb phase error at each ref edge
std::pair<Pwl, Pwl> loop_clocks(double end, const std::function<double(double)>& phase)
{
    auto rising = ref_edges(end);
    std::vector<double> fb_rising;
    for (double edge : rising)
        fb_rising.push_back(edge + phase(edge));
    return {clock_wave(rising, ref_high), clock_wave(fb_rising, fb_high)};
}

// Write a loop run with a given fb phase error at each ref edge
std::string write_loop(const std::string& name, double end, std::function<double(double)> phase,
                    std::function<double(double)> vtune = nullptr)
{
    auto [ref, fb] = loop_clocks(end, phase);

    // Draw 10 mA from vdd plus 10 mA while ref is high, and 20 mA from vcca
    if (!vtune)
        vtune = [ref](double t) { return 1.0 + ref.at(t) / 6.0; };
    std::vector<Column> columns{
        {"v(ref)", [ref](double t) { return ref.at(t); }},
        {"v(fb)", [fb](double t) { return fb.at(t); }},
        {"v(vtune)", vtune},
        {"i(vdd)", [ref](double t) { return -10e-3 - 10e-3 * ref.at(t) / logic_high; }},
        {"i(vcca)", [](double) { return -20e-3; }},
    };

    std::string path = folder + "/" + name + ".txt";
    write_wrdata(path, loop_grid(end, ref, {&ref, &fb}), columns);
    return path;
}

// Write a short run near lock, with fb from the phase error at each ref edge
std::string write_inlock(const std::string& name, double end, double tank_frequency,
                         std::function<double(double)> phase, std::function<double(double)> vtune)
{
    auto [ref, fb] = loop_clocks(end, phase);

    // Start the tank half a cycle late, so its crossings keep clear of the fb edges
    auto swing = [=](double t) { return 0.15 * std::sin(2 * pi * tank_frequency * t + pi); };

    // Add a ripple on vtune that repeats every ref period
    std::vector<Column> columns{
        {"v(ref)", [ref](double t) { return ref.at(t); }},
        {"v(fb)", [fb](double t) { return fb.at(t); }},
        {"v(tank_p)", [swing](double t) { return 2.5 + swing(t); }},
        {"v(tank_n)", [swing](double t) { return 2.5 - swing(t); }},
        {"v(vtune)", [ref, vtune](double t) { return vtune(t) + ref.at(t) / 120.0; }},
        {"i(vdd)", [ref](double t) { return -10e-3 - 10e-3 * ref.at(t) / logic_high; }},
        {"i(vcca)", [](double) { return -20e-3; }},
    };

    std::string path = folder + "/" + name + ".txt";
    write_wrdata(path, loop_grid(end, ref, {&ref, &fb}, 1 * ps), columns);
    return path;
}

// Find the settling point of a continuous phase error by a backward scan
double expected_settle(const std::function<double(double)>& phase, double final_error, double from, double end)
{
    for (double t = end; t > from; t -= 1 * ps)
        if (std::fabs(phase(t) - final_error) > 10 * ps)
            return t;
    return from;
}

double bump(double t, double centre, double width, double height)
{
    double x = (t - centre) / width;
    return height * std::exp(-x * x);
}

// Run the real binary and collect its output
struct Run {
    int status;
    std::string out;
    std::string err;
};

std::string quote(const std::string& word)
{
    std::string quoted = "'";
    for (char c : word)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run_pllmeas(const std::vector<std::string>& arguments)
{
    std::string command = quote(pllmeas_path);
    for (const auto& argument : arguments)
        command += " " + quote(argument);
    command += " >" + quote(folder + "/out") + " 2>" + quote(folder + "/err");
    int status = std::system(command.c_str());
    Run run{WIFEXITED(status) ? WEXITSTATUS(status) : -1, slurp(folder + "/out"), slurp(folder + "/err")};
    return run;
}

std::optional<double> figure(const Run& run, const std::string& name)
{
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::string prefix = name + " = ";
        if (line.rfind(prefix, 0) == 0)
            return std::strtod(line.c_str() + prefix.size(), nullptr);
    }
    return std::nullopt;
}

void check_runs(const std::string& label, const Run& run)
{
    std::string first_line = run.err.substr(0, run.err.find('\n'));
    check(run.status == 0, label + " exits 0",
          "status " + std::to_string(run.status) + (first_line.empty() ? "" : ", " + first_line));
}

void check_fails(const std::string& label, const std::vector<std::string>& arguments, const std::string& keyword)
{
    Run run = run_pllmeas(arguments);
    std::string first_line = run.err.substr(0, run.err.find('\n'));
    bool ok = run.status != 0 && run.out.empty() && run.err.find(keyword) != std::string::npos;
    check(ok, label, "status " + std::to_string(run.status) + ", " + first_line);
}

std::vector<std::string> lock_arguments(const std::string& path, double start)
{
    return {"lock", path, "--ref", "v(ref)", "--fb", "v(fb)",
            "--threshold", "0.6", "--start", std::to_string(start)};
}

std::vector<std::string> step_arguments(const std::string& path, double at)
{
    return {"step", path, "--ref", "ref", "--fb", "fb", "--threshold", "0.6", "--at", std::to_string(at),
            "--vtune", "vtune"};
}

std::vector<std::string> inlock_arguments(const std::string& path, double start)
{
    return {"inlock", path, "--ref", "ref", "--fb", "fb", "--threshold", "0.6", "--start",
            std::to_string(start), "--tank", "tank_p", "--tank-minus", "tank_n", "--vtune", "vtune"};
}

// Library cases
void test_crossings()
{
    begin_case("crossings of a triangle, rising and falling");
    std::vector<double> time{0, 1, 2, 3, 4};
    std::vector<double> values{0, 1, 0, 1, 0};
    auto rising = pllmeas::crossings(time, values, 0.25, pllmeas::Slope::rising);
    auto falling = pllmeas::crossings(time, values, 0.25, pllmeas::Slope::falling);
    check(rising == std::vector<double>{0.25, 2.25}, "rising", std::to_string(rising.size()) + " crossings");
    check(falling == std::vector<double>{1.75, 3.75}, "falling", std::to_string(falling.size()) + " crossings");
}

void test_time_average()
{
    begin_case("time average on an uneven grid");
    std::vector<double> time{0, 1, 3};
    std::vector<double> values{0, 2, 2};
    check_near("whole range", pllmeas::time_average(time, values, 0, 3), 5.0 / 3.0, 1e-12);
    check_near("inner window", pllmeas::time_average(time, values, 0.5, 2), 2.75 / 1.5, 1e-12);
}

void test_pairing()
{
    begin_case("pairing with the nearest fb edge");
    auto samples = pllmeas::pair_edges({1.0, 3.0, 5.0, 7.0}, {1.2, 2.7, 5.4});
    check(samples.size() == 2, "ref edges outside the fb span dropped",
          std::to_string(samples.size()) + " samples");
    if (samples.size() == 2) {
        check_near("leading fb", samples[0].error, -0.3, 1e-12);
        check_near("lagging fb", samples[1].error, 0.4, 1e-12);
    }
}

// Lock cases
void test_lock_lagging()
{
    // 200 ps exp(-t/100 ns) falls to 10 ps at 100 ns ln(20) = 299.57 ns
    begin_case("lock, fb lagging with a decaying phase error");
    auto phase = [](double t) { return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    auto path = write_loop("lock_lagging", 1200 * ns, phase);
    Run run = run_pllmeas(lock_arguments(path, 0));
    check_runs("lock", run);
    check_near("settle_ns", figure(run, "settle_ns"), 100 * std::log(20.0), 1.0);

    // The first ref edge comes before any fb edge, so the peak is at the second
    const double first_paired = ref_first + ref_period;
    check_near("peak_phase_ps at the first paired edge", figure(run, "peak_phase_ps"), phase(first_paired) / ps, 0.05);
    check_near("peak_time_ns", figure(run, "peak_time_ns"), first_paired / ns, 0.01);
    check_near("phase_error_ps", figure(run, "phase_error_ps"), 3.0, 0.5);
    check_near("freq_ghz", figure(run, "freq_ghz"), 16.0, 1e-4);

    run = run_pllmeas({"lock", path, "--ref", "ref", "--fb", "fb", "--threshold", "0.6", "--start", "0",
                       "--vtune", "vtune"});
    check_near("vtune_v, time weighted", figure(run, "vtune_v"), 1.1, 5e-4);
}

void test_lock_leading()
{
    begin_case("lock, fb leading, settling counted from 20 ns");
    auto phase = [](double t) { return -(200 * ps * std::exp(-t / (100 * ns)) + 3 * ps); };
    auto path = write_loop("lock_leading", 1200 * ns, phase);
    Run run = run_pllmeas(lock_arguments(path, 20));
    check_runs("lock", run);
    check_near("settle_ns", figure(run, "settle_ns"), 100 * std::log(20.0) - 20, 1.0);
    check_near("peak_phase_ps, first ref edge after the start", figure(run, "peak_phase_ps"),
               phase(20.5 * ns) / ps, 0.05);
    check_near("peak_time_ns from the start", figure(run, "peak_time_ns"), 0.5, 0.01);
    check_near("phase_error_ps", figure(run, "phase_error_ps"), -3.0, 0.5);
}

void test_lock_late_peak()
{
    begin_case("lock, the largest phase error well after the start");
    const double peak = 500.5 * ns;
    auto phase = [=](double t) { return 40 * ps * std::exp(-t / (50 * ns)) + 3 * ps + bump(t, peak, 20 * ns, -120 * ps); };
    auto path = write_loop("lock_late_peak", 1200 * ns, phase);
    Run run = run_pllmeas(lock_arguments(path, 10));
    check_runs("lock", run);
    check_near("peak_phase_ps with its sign", figure(run, "peak_phase_ps"), phase(peak) / ps, 0.05);
    check_near("peak_time_ns from the start", figure(run, "peak_time_ns"), (peak - 10 * ns) / ns, 0.01);
}

void test_lock_last_excursion(const std::string& name, const std::string& file_name,
                              std::function<double(double)> phase)
{
    begin_case("lock, " + name);
    auto path = write_loop(file_name, 1200 * ns, phase);
    Run run = run_pllmeas(lock_arguments(path, 0));
    check_runs("lock", run);
    double expected = expected_settle(phase, 3 * ps, 0, 1200 * ns) / ns;
    check_near("settle_ns", figure(run, "settle_ns"), expected, 1.0);
    check_near("phase_error_ps", figure(run, "phase_error_ps"), 3.0, 0.5);
}

void test_lock_power()
{
    // A tail of 101 ns is not a whole number of 2 ns ref periods
    begin_case("lock, power of two supplies over whole ref periods");
    auto phase = [](double) { return 3 * ps; };
    auto path = write_loop("lock_power", 1201.3 * ns, phase);
    auto arguments = lock_arguments(path, 0);
    for (const char* extra : {"--supply", "vdd:1.2", "--supply", "i(vcca):2.5", "--tail", "101"})
        arguments.push_back(extra);
    Run run = run_pllmeas(arguments);
    check_runs("lock", run);
    check_near("power_mw, 1.2 V x 15 mA + 2.5 V x 20 mA", figure(run, "power_mw"), 68.0, 0.005);

    arguments = lock_arguments(path, 0);
    for (const char* extra : {"--supply", "vcca:2.5"})
        arguments.push_back(extra);
    run = run_pllmeas(arguments);
    check_near("power_mw positive for a delivering source", figure(run, "power_mw"), 50.0, 0.005);
}

void test_lock_hold_rule()
{
    begin_case("lock, 300 ns of run after settling");
    auto phase = [](double t) { return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    auto short_file = write_loop("lock_short", 560 * ns, phase);
    check_fails("260 ns after settling fails", lock_arguments(short_file, 0), "300");

    auto long_file = write_loop("lock_long", 640 * ns, phase);
    Run run = run_pllmeas(lock_arguments(long_file, 0));
    check_runs("320 ns after settling", run);
}

// Step cases
void test_step(const std::string& name, const std::string& file_name, double first_height,
               double second_height, double first_vtune, double second_vtune)
{
    begin_case("step, " + name);
    const double at = 400 * ns;
    const double first = 440.5 * ns;
    const double second = 550.5 * ns;

    // Settle from 200 ps before the step, so the largest error of the run comes before it
    auto phase = [=](double t) {
        return 200 * ps * std::exp(-t / (50 * ns)) + 3 * ps + bump(t, first, 10 * ns, first_height * ps) +
               bump(t, second, 10 * ns, second_height * ps);
    };
    auto vtune = [=](double t) {
        return 1.1 + bump(t, first - 10 * ns, 10 * ns, first_vtune) +
               bump(t, second - 10 * ns, 10 * ns, second_vtune);
    };
    auto path = write_loop(file_name, 1000 * ns, phase, vtune);

    Run run = run_pllmeas(step_arguments(path, at / ns));
    check_runs("step", run);
    bool first_worse = std::fabs(first_height) > std::fabs(second_height);
    double peak = first_worse ? first : second;
    check_near("peak_phase_ps", figure(run, "peak_phase_ps"), phase(peak) / ps, 0.05);
    check_near("peak_time_ns", figure(run, "peak_time_ns"), (peak - at) / ns, 0.01);
    double worst_vtune = std::fabs(first_vtune) > std::fabs(second_vtune) ? first_vtune : second_vtune;
    check_near("vtune_excursion_v", figure(run, "vtune_excursion_v"), worst_vtune, 1e-4);
    double resettle = expected_settle(phase, 3 * ps, at, 1000 * ns) - at;
    check_near("resettle_ns", figure(run, "resettle_ns"), resettle / ns, 1.0);
}

// In-lock cases
//
// The run starts at 2 ns, so the first ref edge after it is at 2.5 ns and the
// last one at 22.5 ns. It ends 10 ps before the ref edge at 24.5 ns, so a
// leading fb edge there is still in the data and the ref edge at 22.5 ns is
// paired whichever way fb leans.
constexpr double inlock_start = 2 * ns;
constexpr double inlock_end = 24.49 * ns;
constexpr double inlock_first_edge = 2.5 * ns;
constexpr double inlock_last_edge = 22.5 * ns;

// Move the phase error in a straight line from the first to the last ref edge
std::function<double(double)> phase_ramp(double initial, double final)
{
    return [=](double t) {
        double fraction = (t - inlock_first_edge) / (inlock_last_edge - inlock_first_edge);
        return initial + fraction * (final - initial);
    };
}

// Ramp vtune so that its means over the first ref period (centre 3.5 ns) and
// over the last two (centre 20.5 ns) differ by the given change.
std::function<double(double)> vtune_ramp(double change)
{
    return [=](double t) { return 1.1 + change * (t - 3.5 * ns) / (17 * ns); };
}

void test_inlock_count(double tank_ghz, double expected)
{
    char name[80];
    std::snprintf(name, sizeof name, "inlock, count of a %.1f GHz tank against a 500 MHz fb", tank_ghz);
    begin_case(name);
    std::snprintf(name, sizeof name, "inlock_count_%.0f", tank_ghz * 10);
    auto path = write_inlock(name, inlock_end, tank_ghz * 1e9, phase_ramp(20 * ps, 20 * ps), vtune_ramp(0.02));
    Run run = run_pllmeas(inlock_arguments(path, inlock_start / ns));
    check_runs("inlock", run);
    check_near("count", figure(run, "count"), expected, 0.01);
}

// A drifting fb delay stretches the fb periods, and the count follows it by a fraction of a tank cycle
void test_inlock_count_drift()
{
    begin_case("inlock, count with fb drifting 40 ps later over ten periods");
    auto path = write_inlock("inlock_count_drift", inlock_end, 16e9, phase_ramp(20 * ps, 60 * ps), vtune_ramp(0.02));
    Run run = run_pllmeas(inlock_arguments(path, inlock_start / ns));
    check_runs("inlock", run);
    check_near("count", figure(run, "count"), 32.0 + 40e-12 * 16e9 / 10.0, 0.003);
}

void test_inlock_sign(const std::string& name, const std::string& file_name, double initial, double final,
                      double change, int sign)
{
    begin_case("inlock, " + name);
    auto path = write_inlock(file_name, inlock_end, 16e9, phase_ramp(initial * ps, final * ps), vtune_ramp(change));
    Run run = run_pllmeas(inlock_arguments(path, inlock_start / ns));
    check_runs("inlock", run);
    check_near("initial_phase_ps", figure(run, "initial_phase_ps"), initial, 0.5);
    check_near("final_phase_ps", figure(run, "final_phase_ps"), final, 0.5);
    check_near("vtune_change_v", figure(run, "vtune_change_v"), change, 1e-5);
    check_near("correction_sign", figure(run, "correction_sign"), sign, 0.0);
}

void test_inlock_power()
{
    // The whole ref periods run from 2.5 to 22.5 ns, a window of 2 to 24.49 ns reads 67.87 mW
    begin_case("inlock, power of two supplies over whole ref periods");
    auto path = write_inlock("inlock_power", inlock_end, 16e9, phase_ramp(30 * ps, 10 * ps), vtune_ramp(0.01));
    auto arguments = inlock_arguments(path, inlock_start / ns);
    for (const char* extra : {"--supply", "vdd:1.2", "--supply", "i(vcca):2.5"})
        arguments.push_back(extra);
    Run run = run_pllmeas(arguments);
    check_runs("inlock", run);
    check_near("power_mw, 1.2 V x 15 mA + 2.5 V x 20 mA", figure(run, "power_mw"), 68.0, 0.005);
}

void test_inlock_bad_input()
{
    begin_case("inlock, bad input fails with a message");
    auto good = write_inlock("inlock_good", inlock_end, 16e9, phase_ramp(50 * ps, 20 * ps), vtune_ramp(0.02));
    check_runs("unaltered file", run_pllmeas(inlock_arguments(good, inlock_start / ns)));
    check_fails("two fb edges after the start", inlock_arguments(good, 19), "at least 3");

    auto close = write_inlock("inlock_close", inlock_end, 16e9, phase_ramp(1 * ps, 1 * ps), vtune_ramp(0.02));
    check_fails("1 ps initial error leaves the sign untested", inlock_arguments(close, inlock_start / ns),
                "initial phase error");

    auto flat = write_inlock("inlock_flat", inlock_end, 16e9, phase_ramp(50 * ps, 20 * ps), vtune_ramp(0.05e-3));
    check_fails("0.05 mV vtune change leaves the sign untested", inlock_arguments(flat, inlock_start / ns),
                "vtune change");

    auto arguments = inlock_arguments(good, inlock_start / ns);
    arguments[11] = "v(tank_x)";
    check_fails("missing tank column", arguments, "tank_x");

    arguments = inlock_arguments(good, inlock_start / ns);
    arguments.erase(arguments.begin() + 10, arguments.begin() + 12);
    check_fails("no --tank option", arguments, "needs --tank");
}

void test_inlock_without_vtune()
{
    begin_case("inlock, count and power without --vtune");
    auto path = write_inlock("inlock_no_vtune", inlock_end, 16e9, phase_ramp(1 * ps, 1 * ps), vtune_ramp(0.0));
    auto arguments = inlock_arguments(path, inlock_start / ns);
    arguments.erase(arguments.end() - 2, arguments.end());
    for (const char* extra : {"--supply", "vdd:1.2", "--supply", "vcca:2.5"})
        arguments.push_back(extra);
    Run run = run_pllmeas(arguments);
    check_runs("inlock", run);
    check_near("count", figure(run, "count"), 32.0, 0.01);
    check_near("power_mw", figure(run, "power_mw"), 68.0, 0.005);
    check(!figure(run, "correction_sign") && !figure(run, "vtune_change_v"), "no sign without --vtune",
          run.out.find("correction_sign") == std::string::npos ? "none printed" : "printed");
}

// Correction cases
//
// Cycle 2 runs from the ref edge at 4.5 ns to the one at 6.5 ns and cycle 9
// from 18.5 to 20.5 ns, so a node rising at a steady rate moves by 14 ns of
// that rate between their means.
std::string write_correction_run(const std::string& name, double initial, double rise)
{
    auto [ref, fb] = loop_clocks(inlock_end, phase_ramp(initial, initial / 2));

    // Add a ripple on the node that repeats every ref period
    auto node = [ref, rise](double t) { return 1.1 + rise * (t - 5.5 * ns) / (14 * ns) + ref.at(t) / 100.0; };
    std::vector<Column> columns{
        {"v(ref)", [ref](double t) { return ref.at(t); }},
        {"v(fb)", [fb](double t) { return fb.at(t); }},
        {"v(zero)", node},
    };
    std::string path = folder + "/" + name + ".txt";
    write_wrdata(path, loop_grid(inlock_end, ref, {&ref, &fb}, 1 * ps), columns);
    return path;
}

std::vector<std::string> correction_arguments(const std::string& lagging, const std::string& leading, double start)
{
    return {"correction", lagging, leading, "--ref", "ref", "--fb", "fb", "--threshold", "0.6",
            "--start", std::to_string(start), "--node", "zero"};
}

void test_correction(const std::string& name, const std::string& file_name, double lagging_rise,
                     double leading_rise, int sign)
{
    begin_case("correction, " + name);
    auto lagging = write_correction_run(file_name + "_lagging", 30 * ps, lagging_rise);
    auto leading = write_correction_run(file_name + "_leading", -70 * ps, leading_rise);
    Run run = run_pllmeas(correction_arguments(lagging, leading, inlock_start / ns));
    check_runs("correction", run);
    check_near("lagging_phase_ps", figure(run, "lagging_phase_ps"), 30.0, 0.5);
    check_near("leading_phase_ps", figure(run, "leading_phase_ps"), -70.0, 0.5);
    check_near("lagging_rise_v", figure(run, "lagging_rise_v"), lagging_rise, 2e-6);
    check_near("leading_rise_v", figure(run, "leading_rise_v"), leading_rise, 2e-6);
    check_near("correction_v", figure(run, "correction_v"), lagging_rise - leading_rise, 2e-6);
    check_near("correction_sign", figure(run, "correction_sign"), sign, 0.0);
}

void test_correction_bad_input()
{
    begin_case("correction, runs that cannot show the sign fail");
    auto lagging = write_correction_run("correction_bad_lagging", 30 * ps, 0.012);
    auto leading = write_correction_run("correction_bad_leading", -70 * ps, 0.004);
    auto level = write_correction_run("correction_bad_level", -70 * ps, 0.01205);
    check_runs("unaltered pair", run_pllmeas(correction_arguments(lagging, leading, inlock_start / ns)));
    check_fails("files in the wrong order", correction_arguments(leading, lagging, inlock_start / ns),
                "later than the leading run");
    check_fails("rises 0.05 mV apart", correction_arguments(lagging, level, inlock_start / ns), "apart");
    check_fails("nine ref edges after the start", correction_arguments(lagging, leading, 6), "at least 10");

    auto arguments = correction_arguments(lagging, leading, inlock_start / ns);
    arguments.erase(arguments.begin() + 2);
    check_fails("one file", arguments, "needs two files");
    arguments = correction_arguments(lagging, leading, inlock_start / ns);
    arguments.insert(arguments.begin() + 3, leading);
    check_fails("three files", arguments, "one too many");
    arguments = correction_arguments(lagging, leading, inlock_start / ns);
    arguments.back() = "v(nosuch)";
    check_fails("missing node column", arguments, "nosuch");
}

// Cycle cases
void test_cycles()
{
    // The divider output crosses 150 ps before each fb edge, up is high for 100 ps
    // from each ref edge and dn for 60 ps from each fb edge.
    begin_case("cycles, tank frequency, converter delay, pulse widths and node");
    const double lag = 20 * ps;
    const double delay = 150 * ps;
    auto [ref, fb] = loop_clocks(inlock_end, [=](double) { return lag; });
    auto rising = ref_edges(inlock_end);
    std::vector<double> fb_rising;
    for (double edge : rising)
        fb_rising.push_back(edge + lag);
    Pwl up = clock_wave(rising, 100 * ps);
    Pwl dn = clock_wave(fb_rising, 60 * ps);
    auto swing = [](double t) { return 0.15 * std::sin(2 * pi * 15.9e9 * t + pi); };
    auto divided = [=](double t) { return 0.16 * std::sin(2 * pi * (t - ref_first - lag + delay) / ref_period); };
    std::vector<Column> columns{
        {"v(ref)", [ref = ref](double t) { return ref.at(t); }},
        {"v(fb)", [fb = fb](double t) { return fb.at(t); }},
        {"v(tank_p)", [swing](double t) { return 2.5 + swing(t); }},
        {"v(tank_n)", [swing](double t) { return 2.5 - swing(t); }},
        {"v(div_p)", [divided](double t) { return 2.35 + divided(t); }},
        {"v(div_n)", [divided](double t) { return 2.35 - divided(t); }},
        {"v(up)", [up](double t) { return up.at(t); }},
        {"v(dn)", [dn](double t) { return dn.at(t); }},
        {"v(zero)", [](double t) { return 1.1 + 1e6 * t; }},
    };
    std::string path = folder + "/cycles.txt";
    write_wrdata(path, loop_grid(inlock_end, ref, {&ref, &fb, &up, &dn}, 1 * ps), columns);

    std::vector<std::string> arguments{"cycles", path, "--ref", "ref", "--fb", "fb", "--threshold", "0.6",
                                       "--start", "2", "--tank", "tank_p", "--tank-minus", "tank_n",
                                       "--divider", "div_p", "--divider-minus", "div_n",
                                       "--up", "up", "--dn", "dn", "--node", "zero"};
    Run run = run_pllmeas(arguments);
    check_runs("cycles", run);

    // Read the rows after the header
    std::istringstream lines(run.out);
    std::string line;
    std::getline(lines, line);
    int rows = 0;
    bool all_near = true;
    std::string worst;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        double number, ref_ns, phase_ps, tank_ghz, delay_ps, up_ps, dn_ps, node_v;
        fields >> number >> ref_ns >> phase_ps >> tank_ghz >> delay_ps >> up_ps >> dn_ps >> node_v;
        ++rows;
        bool near = fields && number == rows && std::fabs(phase_ps - 20) < 0.5 && std::fabs(tank_ghz - 15.9) < 0.01 &&
                    std::fabs(delay_ps - 150) < 0.5 && std::fabs(up_ps - 100) < 0.5 && std::fabs(dn_ps - 60) < 0.5 &&
                    std::fabs(node_v - (1.1 + ref_ns * 1e-3)) < 1e-5;
        if (!near && worst.empty())
            worst = line;
        all_near = all_near && near;
    }
    check(rows == 11, "one row for each ref edge from 2.5 to 22.5 ns, numbered from 1", std::to_string(rows) + " rows");
    check(all_near, "every row within tolerance", worst.empty() ? "all rows" : worst);

    arguments.resize(arguments.size() - 6);
    run = run_pllmeas(arguments);
    check_runs("cycles without the optional columns", run);
    check(run.out.find(" - ") != std::string::npos, "dashes for the columns not asked for", "");
    arguments.erase(arguments.begin() + 14, arguments.begin() + 16);
    check_fails("no --divider option", arguments, "needs --divider");
}

// Edge and frequency cases
// Phase table and step response cases
//
// A second-order loop that starts from an error e0 and settles to f follows
// f + (e0 - f) exp(-a t) (cos w t + a/w sin w t). Its first overshoot beyond f
// comes at pi/w and measures |e0 - f| exp(-a pi/w).
std::function<double(double)> damped_step(double initial, double final_value, double damping, double peak_time)
{
    double turning = pi / peak_time;
    double decay = damping / std::sqrt(1 - damping * damping) * turning;
    return [=](double t) {
        return final_value +
               (initial - final_value) * std::exp(-decay * t) * (std::cos(turning * t) + decay / turning * std::sin(turning * t));
    };
}

double overshoot(double initial, double final_value, double damping)
{
    return std::fabs(initial - final_value) * std::exp(-damping * pi / std::sqrt(1 - damping * damping));
}

// Write a phase table as pllmodel step writes it, one row for each ref period from 0 ns
std::string write_phase_table(const std::string& name, double end, const std::function<double(double)>& phase)
{
    std::string path = folder + "/" + name + ".txt";
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::perror(path.c_str());
        std::exit(2);
    }
    std::fputs("time_ns phase_error_ps\n", file);
    for (int k = 0; k * ref_period <= end + 1 * ps; ++k)
        std::fprintf(file, "%.4f %.4f\n", k * ref_period / ns, phase(k * ref_period) / ps);
    std::fclose(file);
    return path;
}

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name + ".txt";
    std::ofstream file(path);
    file << text;
    return path;
}

void test_phase_table()
{
    // fb lags the first ref edge at 0.5 ns before any fb edge exists, and lock pairs
    // only from the second
    begin_case("phase, the first ref edge paired with the first fb edge");
    auto phase = [](double t) { return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    auto path = write_loop("phase_lagging", 1200 * ns, phase);
    Run run = run_pllmeas({"phase", path, "--ref", "ref", "--fb", "fb", "--threshold", "0.6", "--start", "0"});
    check_runs("phase", run);
    std::string opening = run.out.substr(0, run.out.find('\n', 60));
    std::replace(opening.begin(), opening.end(), '\n', '|');
    check(run.out.rfind("# first ref edge at 0.5000 ns\ntime_ns phase_error_ps\n0.0000 ", 0) == 0,
          "first row at the ref edge of 0.5 ns", opening);
    std::istringstream lines(run.out);
    std::string line;
    int rows = 0;
    double first = 0.0;
    while (std::getline(lines, line))
        if (!line.empty() && line[0] != '#' && line[0] != 't' && rows++ == 0)
            first = std::strtod(line.c_str() + line.find(' '), nullptr);
    check_near("first phase error", first, phase(ref_first) / ps, 0.05);
    check(rows == 600, "one row for each ref edge from 0.5 to 1198.5 ns", std::to_string(rows) + " rows");

    // Measure the table, with times from the first ref edge
    auto table = write_text("phase_lagging_table", run.out);
    run = run_pllmeas({"response", table});
    check_runs("response", run);
    check_near("settle_ns from the first ref edge", figure(run, "settle_ns"), 100 * std::log(20.0) - 0.5, 1.0);
    check_near("peak_ps, none", figure(run, "peak_ps"), 0.0, 0.0);

    auto far = write_loop("phase_far", 40 * ns, [](double) { return 1.2 * ns; });
    check_fails("first fb edge 1.2 ns after the first ref edge",
                {"phase", far, "--ref", "ref", "--fb", "fb", "--threshold", "0.6", "--start", "0"},
                "within half a ref period");
}

void test_response(const std::string& name, const std::string& file_name, double initial)
{
    begin_case("response, " + name);
    const double final_value = 3 * ps;
    const double peak_time = 136 * ns;
    auto phase = damped_step(initial, final_value, 0.5, peak_time);
    auto path = write_phase_table(file_name, 1200 * ns, phase);
    Run run = run_pllmeas({"response", path});
    check_runs("response", run);
    check_near("initial_ps", figure(run, "initial_ps"), initial / ps, 1e-3);
    check_near("final_ps", figure(run, "final_ps"), final_value / ps, 0.01);
    check_near("peak_ps, the overshoot as a magnitude", figure(run, "peak_ps"),
               overshoot(initial, final_value, 0.5) / ps, 0.01);
    check_near("peak_ns", figure(run, "peak_ns"), peak_time / ns, 1e-3);

    // Allow one ref period, the spacing of the rows
    double settle = expected_settle(phase, final_value, 0, 1200 * ns);
    check_near("settle_ns", figure(run, "settle_ns"), settle / ns, 2.0);
}

void test_response_without_overshoot()
{
    begin_case("response, a step without overshoot");
    auto phase = [](double t) { return -200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    auto path = write_phase_table("response_plain", 1200 * ns, phase);
    Run run = run_pllmeas({"response", path});
    check_runs("response", run);
    check_near("peak_ps", figure(run, "peak_ps"), 0.0, 0.0);
    check(!figure(run, "peak_ns"), "no peak_ns", run.out.find("peak_ns") == std::string::npos ? "none printed" : "printed");
    check(run.err.find("no overshoot") != std::string::npos, "says there is no overshoot", run.err);
    check_near("settle_ns", figure(run, "settle_ns"), 100 * std::log(20.0), 2.0);
}

void test_compare()
{
    begin_case("compare, a model 10% slower than the transistors");
    const double final_value = 3 * ps;
    auto transistor = damped_step(200 * ps, final_value, 0.5, 120 * ns);
    auto slower = damped_step(200 * ps, final_value, 0.5, 132 * ns);
    auto transistor_path = write_phase_table("compare_transistor", 1200 * ns, transistor);
    auto slower_path = write_phase_table("compare_slower", 1300 * ns, slower);
    Run run = run_pllmeas({"compare", transistor_path, slower_path});
    check_runs("compare", run);
    check_near("transistor_peak_ns", figure(run, "transistor_peak_ns"), 120.0, 1e-3);
    check_near("model_peak_ns", figure(run, "model_peak_ns"), 132.0, 1e-3);
    check_near("peak_error_pct, equal overshoots", figure(run, "peak_error_pct"), 0.0, 0.05);
    check_near("peak_time_error_pct", figure(run, "peak_time_error_pct"), 10.0, 0.01);
    check_near("settle_error_pct", figure(run, "settle_error_pct"), 10.0, 1.0);
    check_near("step_error_pct", figure(run, "step_error_pct"), 10.0, 1.0);

    begin_case("compare, a model starting 20% further out");
    auto larger = damped_step(3 * ps + 240 * ps, final_value, 0.5, 120 * ns);
    transistor = damped_step(3 * ps + 200 * ps, final_value, 0.5, 120 * ns);
    transistor_path = write_phase_table("compare_base", 1200 * ns, transistor);
    auto larger_path = write_phase_table("compare_larger", 1200 * ns, larger);
    run = run_pllmeas({"compare", transistor_path, larger_path});
    check_runs("compare", run);
    check_near("peak_error_pct", figure(run, "peak_error_pct"), 20.0, 0.05);
    check_near("peak_time_error_pct", figure(run, "peak_time_error_pct"), 0.0, 1e-3);

    begin_case("compare, a model without overshoot");
    auto plain = [](double t) { return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    auto plain_path = write_phase_table("compare_plain", 1200 * ns, plain);
    run = run_pllmeas({"compare", transistor_path, plain_path});
    check_runs("compare", run);
    check_near("model_peak_ps", figure(run, "model_peak_ps"), 0.0, 0.0);
    check_near("peak_error_pct, the whole overshoot", figure(run, "peak_error_pct"), 100.0, 0.01);
    check(!figure(run, "peak_time_error_pct"), "peak times not compared",
          run.err.substr(0, run.err.find('\n')));
    check(figure(run, "step_error_pct").value_or(0) >= 100.0, "step_error_pct at least the peak error",
          std::to_string(figure(run, "step_error_pct").value_or(-1)));
}

void test_response_bad_input()
{
    begin_case("response and compare, bad input fails with a message");
    auto good = write_phase_table("response_good", 1200 * ns, damped_step(200 * ps, 3 * ps, 0.5, 136 * ns));
    check_runs("unaltered table", run_pllmeas({"response", good}));
    check_fails("missing table", {"response", folder + "/absent.txt"}, "cannot open");
    check_fails("no header", {"response", write_text("response_no_header", "0 200\n2 190\n")}, "header");
    check_fails("a row with one number",
                {"response", write_text("response_short_row", "time_ns phase_error_ps\n0 200\n2\n")}, "line 3");
    check_fails("time going backwards",
                {"response", write_text("response_backwards", "time_ns phase_error_ps\n0 200\n4 190\n2 180\n")},
                "line 4");
    check_fails("a start within 10 ps of the final value",
                {"response", write_phase_table("response_flat", 1200 * ns, [](double) { return 8 * ps; })},
                "holds no step");
    auto late = [](double t) { return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps; };
    check_fails("260 ns after settling", {"response", write_phase_table("response_short", 560 * ns, late)}, "300");
    check_fails("compare with one table", {"compare", good}, "needs two files");
}

void test_edge()
{
    begin_case("edge, rising and falling after a time");
    std::vector<double> rising;
    for (double t = 0.7 * ns; t < 40 * ns; t += ref_period)
        rising.push_back(t);
    Pwl clock = clock_wave(rising, fb_high);
    std::string path = folder + "/edge.txt";
    write_wrdata(path, loop_grid(40 * ns, clock, {&clock}),
                 {{"v(clk)", [clock](double t) { return clock.at(t); }}});

    auto edge = [&](const char* threshold, bool falling) {
        std::vector<std::string> arguments{"edge", path, "--signal", "clk",
                                           "--threshold", threshold, "--after", "10.1"};
        if (falling)
            arguments.push_back("--falling");
        return figure(run_pllmeas(arguments), "edge_ns");
    };
    check_near("rising at 0.6 V", edge("0.6", false), 10.7, 1e-3);
    check_near("falling at 0.6 V", edge("0.6", true), 11.5, 1e-3);
    check_near("rising at 0.3 V", edge("0.3", false), 10.6875, 1e-3);
    check_near("falling at 0.3 V", edge("0.3", true), 11.5125, 1e-3);
}

void test_freq()
{
    begin_case("freq of sines, single-ended and differential");
    const double single = 16.0e9;
    const double pair = 15.7e9;
    std::mt19937 random(99);
    std::uniform_real_distribution<double> jitter(0.6, 1.4);
    std::vector<double> time;
    for (double t = 0.0; t < 20 * ns; t += 1.0 / single / 50 * jitter(random))
        time.push_back(t);

    std::string path = folder + "/freq.txt";
    write_wrdata(path, time,
                 {{"v(osc)", [=](double t) { return 1.25 + 0.3 * std::sin(2 * pi * single * t + 0.3); }},
                  {"v(out_p)", [=](double t) { return 2.3 + 0.2 * std::sin(2 * pi * pair * t); }},
                  {"v(out_n)", [=](double t) { return 2.3 - 0.2 * std::sin(2 * pi * pair * t); }}});

    Run run = run_pllmeas({"freq", path, "--signal", "osc", "--threshold", "1.25", "--from", "2", "--to", "18"});
    check_runs("single-ended", run);
    check_near("single-ended freq_ghz", figure(run, "freq_ghz"), 16.0, 1e-3);
    run = run_pllmeas({"freq", path, "--signal", "out_p", "--minus", "out_n", "--from", "2", "--to", "18"});
    check_runs("differential", run);
    check_near("differential freq_ghz", figure(run, "freq_ghz"), 15.7, 1e-3);
}

// Bad input
void test_bad_input()
{
    begin_case("bad input fails with a message");
    auto phase = [](double) { return 3 * ps; };
    auto good = write_loop("good", 400 * ns, phase);
    Run run = run_pllmeas(lock_arguments(good, 0));
    check_runs("unaltered file", run);
    run = run_pllmeas({"lock", good, "--ref", "ref", "--fb", "v(ref)", "--threshold", "0.6", "--start", "0"});
    check_near("one vector under two names", figure(run, "phase_error_ps"), 0.0, 1e-3);

    std::vector<std::string> lines;
    {
        std::ifstream file(good);
        std::string line;
        while (std::getline(file, line))
            lines.push_back(line);
    }
    auto variant = [&](const std::string& name, std::vector<std::string> changed) {
        std::string path = folder + "/" + name + ".txt";
        std::ofstream file(path);
        for (const auto& line : changed)
            file << line << '\n';
        return path;
    };

    std::vector<std::string> changed = lines;
    changed.erase(changed.begin());
    std::string no_header = variant("no_header", changed);

    changed = lines;
    changed[500].replace(changed[500].find('e'), 1, "q");
    std::string garbled = variant("garbled", changed);

    changed = lines;
    changed[700] = changed[700].substr(0, changed[700].rfind(' ', changed[700].size() - 2));
    std::string short_row = variant("short_row", changed);

    changed = lines;
    std::swap(changed[900], changed[901]);
    std::string backwards = variant("backwards", changed);

    changed = lines;
    changed[601].replace(0, changed[601].find(' ', 1), changed[600].substr(0, changed[600].find(' ', 1)));
    std::string repeated = variant("repeated", changed);

    std::string empty = variant("empty", {});

    check_fails("missing file", lock_arguments(folder + "/absent.txt", 0), "cannot open");
    check_fails("empty file", lock_arguments(empty, 0), "empty");
    check_fails("missing header", lock_arguments(no_header, 0), "header");
    check_fails("garbled number", lock_arguments(garbled, 0), "line 501");
    check_fails("row with a field missing", lock_arguments(short_row, 0), "line 701");
    check_fails("time going backwards", lock_arguments(backwards, 0), "line 902");
    run = run_pllmeas(lock_arguments(repeated, 0));
    check_runs("a repeated time point", run);
    check_near("a repeated time point keeps the phase error", figure(run, "phase_error_ps"), 3.0, 0.5);

    auto arguments = lock_arguments(good, 0);
    arguments[5] = "v(nosuch)";
    check_fails("missing column", arguments, "nosuch");

    arguments = lock_arguments(good, 0);
    arguments[5] = "v(vtune)";
    check_fails("too few edges", arguments, "crossings");

    check_fails("start outside the data", lock_arguments(good, 500), "outside the data");
    check_fails("freq window outside the data",
                {"freq", good, "--signal", "ref", "--threshold", "0.6", "--from", "10", "--to", "450"},
                "outside the data");

    arguments = lock_arguments(good, 0);
    arguments.push_back("--bogus");
    arguments.push_back("1");
    check_fails("unknown option", arguments, "unknown option");
    check_fails("unknown subcommand", {"settle", good}, "unknown subcommand");
    check_fails("threshold not a number", {"edge", good, "--signal", "ref", "--threshold", "0.6V", "--after", "1"},
                "number");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        pllmeas_path = argv[1];
    if (access(pllmeas_path.c_str(), X_OK) != 0) {
        std::fprintf(stderr, "meas_test: cannot run %s\n", pllmeas_path.c_str());
        return 2;
    }

    // Keep every synthetic file in a fresh temporary folder
    const char* temporary = std::getenv("TMPDIR");
    std::string pattern = std::string(temporary && *temporary ? temporary : "/tmp") + "/meas_test.XXXXXX";
    if (!mkdtemp(pattern.data())) {
        std::perror("meas_test: mkdtemp");
        return 2;
    }
    folder = pattern;
    std::printf("meas_test: files in %s\n", folder.c_str());

    test_crossings();
    test_time_average();
    test_pairing();

    test_lock_lagging();
    test_lock_leading();
    test_lock_last_excursion("largest excursion early, a smaller one last", "lock_early", [](double t) {
        return 200 * ps * std::exp(-t / (100 * ns)) + 3 * ps + bump(t, 600 * ns, 20 * ns, -30 * ps);
    });
    test_lock_last_excursion("small excursion early, the largest one last", "lock_late", [](double t) {
        return 40 * ps * std::exp(-t / (50 * ns)) + 3 * ps + bump(t, 500 * ns, 20 * ns, 120 * ps);
    });
    test_lock_late_peak();
    test_lock_power();
    test_lock_hold_rule();

    test_step("negative peak first and larger", "step_negative_first", -60, 40, -0.08, 0.05);
    test_step("negative peak last and larger", "step_negative_last", 40, -60, 0.05, -0.08);
    test_step("positive peak first and larger", "step_positive_first", 60, -40, 0.08, -0.05);
    test_step("positive peak last and larger", "step_positive_last", -40, 60, -0.05, 0.08);

    test_inlock_count(16.0, 32.0);
    test_inlock_count(15.5, 31.0);
    test_inlock_count_drift();
    test_inlock_sign("fb lagging 50 ps, vtune rising", "inlock_lagging_rising", 50, 20, 0.02, 1);
    test_inlock_sign("fb leading 50 ps, vtune falling", "inlock_leading_falling", -50, -20, -0.02, 1);
    test_inlock_sign("fb lagging 50 ps, vtune falling", "inlock_lagging_falling", 50, 80, -0.02, -1);
    test_inlock_power();
    test_inlock_bad_input();
    test_inlock_without_vtune();

    test_correction("lagging run charges more", "correction_plus", 0.012, 0.004, 1);
    test_correction("leading run charges more", "correction_minus", -0.003, 0.006, -1);
    test_correction_bad_input();

    test_cycles();

    test_phase_table();
    test_response("fb lagging, overshoot below the final value", "response_lagging", 203 * ps);
    test_response("fb leading, overshoot above the final value", "response_leading", -197 * ps);
    test_response_without_overshoot();
    test_compare();
    test_response_bad_input();

    test_edge();
    test_freq();
    test_bad_input();

    // Keep the files of a failed run for inspection
    if (failed == 0)
        std::filesystem::remove_all(folder);
    else
        std::printf("meas_test: files kept in %s\n", folder.c_str());

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
