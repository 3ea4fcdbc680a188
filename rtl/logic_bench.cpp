// pll_ctrl logic bench
#include "loop_model.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <functional>
#include <limits>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

using namespace pllmodel;

namespace {

// Register map
constexpr unsigned address_ctrl = 0x0;
constexpr unsigned address_status = 0x1;
constexpr unsigned address_band = 0x2;
constexpr unsigned address_cp_trim = 0x3;
constexpr unsigned address_search = 0x4;

constexpr unsigned ctrl_enable = 0x01;
constexpr unsigned ctrl_auto_recal = 0x02;
constexpr unsigned ctrl_track = 0x04;
constexpr unsigned ctrl_manual_band = 0x08;
constexpr unsigned ctrl_force_down = 0x10;

constexpr unsigned status_lock = 0x01;
constexpr unsigned status_lol = 0x02;
constexpr unsigned status_cal_done = 0x04;
constexpr unsigned status_cal_fail = 0x08;
constexpr unsigned status_at_limit = 0x10;

constexpr unsigned search_default = 0x05;

enum State : unsigned { off = 0, power_up = 1, calibrate = 2, acquire = 3, locked = 4, failed = 5 };
const char* const state_names[8] = {"OFF", "POWER_UP", "CALIBRATE", "ACQUIRE", "LOCKED", "FAILED", "6", "7"};

// Loop targets
constexpr double target_hz = 16.0e9;
constexpr double reference_period = 2e-9;
constexpr double clk125_period = 8e-9;
constexpr double vtune_low = 0.555;
constexpr double vtune_high = 1.745;

// Limits in clk125 cycles
constexpr long start_limit = 4000;
constexpr long settle_cycles = 1250;
constexpr long track_run = 64;
constexpr long track_hold = 512;

// The plan's values at 27 C
Parameters nominal;
double temperature = 27.0;

// A broken expectation, which fails the case and not the run
class CheckFailure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));

std::string text(const char* format, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

void check(bool condition, const std::string& reason)
{
    if (!condition)
        throw CheckFailure(reason);
}

// Bus access, with bus_error as a failed check
unsigned read(LoopModel& model, unsigned address)
{
    bool error = false;
    unsigned data = model.read_register(address, error);
    check(!error, text("bus_error on a read of 0x%x", address));
    return data;
}

void write(LoopModel& model, unsigned address, unsigned data)
{
    bool error = false;
    model.write_register(address, data, error);
    check(!error, text("bus_error on a write of 0x%02x to 0x%x", data, address));
}

unsigned state_of(unsigned status) { return (status >> 5) & 7; }

// Poll STATUS once a clk125 cycle until done() holds, keeping the states passed through
struct Poll {
    bool reached = false;
    long cycles = 0;
    unsigned status = 0;
    std::vector<unsigned> states;
    std::vector<long> entries;
};

Poll poll(LoopModel& model, long limit, const std::function<bool(unsigned)>& done)
{
    Poll result;
    for (; result.cycles < limit; ++result.cycles) {
        result.status = read(model, address_status);
        unsigned state = state_of(result.status);
        if (result.states.empty() || result.states.back() != state) {
            result.states.push_back(state);
            result.entries.push_back(result.cycles);
        }
        if (done(result.status)) {
            result.reached = true;
            return result;
        }
    }
    return result;
}

Poll poll_state(LoopModel& model, unsigned state, long limit)
{
    return poll(model, limit, [state](unsigned status) { return state_of(status) == state; });
}

std::string path(const Poll& result)
{
    std::string out;
    for (std::size_t i = 0; i < result.states.size(); ++i) {
        if (i > 0)
            out += " > ";
        out += state_names[result.states[i]];
    }
    return out;
}

// Oscillator frequency at the preset, as the search counts it
double preset_frequency(int code, double offset_hz)
{
    return oscillator_frequency(nominal, code, nominal.vpreset_v, temperature) + offset_hz;
}

// Codes the search may return: within two final counts of the best band
std::vector<unsigned> right_codes(double offset_hz, unsigned window)
{
    double error[32];
    double best = std::numeric_limits<double>::infinity();
    for (int code = 0; code < 32; ++code) {
        error[code] = std::fabs(preset_frequency(code, offset_hz) - target_hz);
        best = std::min(best, error[code]);
    }
    double count_step = target_hz / (8.0 * window);
    std::vector<unsigned> codes;
    for (unsigned code = 0; code < 32; ++code)
        if (error[code] <= best + 2 * count_step)
            codes.push_back(code);
    return codes;
}

std::string code_list(const std::vector<unsigned>& codes)
{
    std::string out;
    for (unsigned code : codes)
        out += (out.empty() ? "" : " or ") + std::to_string(code);
    return out;
}

bool contains(const std::vector<unsigned>& codes, unsigned code)
{
    return std::find(codes.begin(), codes.end(), code) != codes.end();
}

// Highest code still at or above the target at the preset, so that the target lies between it and the next
int code_above_target(double offset_hz)
{
    int code = -1;
    for (int c = 0; c < 32; ++c)
        if (preset_frequency(c, offset_hz) >= target_hz)
            code = c;
    return code;
}

// Build a model with reset done and write SEARCH and CTRL
std::unique_ptr<LoopModel> start(unsigned ctrl, unsigned search = search_default)
{
    auto model = std::make_unique<LoopModel>(nominal, temperature);
    write(*model, address_search, search);
    write(*model, address_ctrl, ctrl);
    return model;
}

// Wait for lock from enable
Poll wait_for_lock(LoopModel& model, const char* what)
{
    Poll result = poll_state(model, locked, start_limit);
    check(result.reached, text("%s: no lock in %ld cycles (%s)", what, start_limit, path(result).c_str()));
    return result;
}

// Cycles spent in CALIBRATE: the preset wait, five trials over W and two final counts over 2W
long search_cycles(long window, long settle) { return 64 + 5 * (settle + window) + 2 * (settle + 2 * window); }

long cycles_in(const Poll& result, unsigned state)
{
    for (std::size_t i = 0; i + 1 < result.states.size(); ++i)
        if (result.states[i] == state)
            return result.entries[i + 1] - result.entries[i];
    return -1;
}

// Let the loop settle and check the band, the tuning voltage and lock
std::string check_settled(LoopModel& model, const std::vector<unsigned>& codes)
{
    model.run_clk125(settle_cycles);
    unsigned status = read(model, address_status);
    check(state_of(status) == locked && (status & status_lock) && model.lock(),
          text("not locked after settling (%s)", state_names[state_of(status)]));
    check(contains(codes, model.bank()),
          text("code %u, expected %s", model.bank(), code_list(codes).c_str()));
    double v = model.vtune();
    check(v >= vtune_low && v <= vtune_high,
          text("vtune %.3f V outside %.3f to %.3f V", v, vtune_low, vtune_high));
    return text("code %u, vtune %.3f V", model.bank(), v);
}

// Run one clk125 cycle from a clk125 rising edge, delaying the fb edge that the next edge reads
// The clk125 edge at T + 8 ns reads the count sampled on the ref falling edge at T + 5 ns, and an
// fb edge is queued 150 ps before it reaches the counter, so the delay is set at T + 3 ns.
void nudge_sampled_edge(LoopModel& model, double delay)
{
    model.run_for(1.5 * reference_period);
    if (delay > 0)
        model.delay_next_fb_edge(delay);
    model.run_clk125(1);
}

// Cases

// Free-running fb at exactly 500 MHz whose edges fall on the ref falling edges
std::string count_on_edges()
{
    auto model = std::make_unique<LoopModel>(nominal, temperature);
    model->open_loop(target_hz / 32);
    model->set_loop_state(nominal.vpreset_v, reference_period / 2);
    write(*model, address_band, 16);
    write(*model, address_ctrl, ctrl_enable | ctrl_manual_band);
    wait_for_lock(*model, "free-running fb");

    // Nudge the sampled edge past its sample in random cycles, never two in a row
    constexpr long cycles = 4000;
    constexpr double nudge = 1e-15;
    std::mt19937 random(20261);
    std::vector<PhaseSample> log;
    model->log_phase(&log);
    model->reset_watch();
    long late = 0;
    bool previous = false;
    for (long i = 0; i < cycles; ++i) {
        bool now = !previous && random() % 3 == 0;
        nudge_sampled_edge(*model, now ? nudge : 0.0);
        late += now;
        previous = now;
    }
    model->log_phase(nullptr);

    // Every fb edge must sit on a sample point
    double worst = 0.0;
    for (const PhaseSample& sample : log)
        worst = std::max(worst, std::fabs(sample.error - reference_period / 2));
    check(log.size() > 2 * cycles, text("only %zu detector comparisons logged", log.size()));
    check(worst <= 2 * nudge, text("fb edges %.3g s away from the ref falling edge", worst));
    check(model->watch().lol_rises == 0 && !model->lol() && model->lock(),
          text("slip count flagged: %ld lol rises", model->watch().lol_rises));

    // Two late samples in a row must show, or the nudges missed the sample
    nudge_sampled_edge(*model, nudge);
    nudge_sampled_edge(*model, nudge);
    model->run_clk125(4);
    check(model->lol(), "two late samples in a row were not flagged, so the nudges miss the sample");
    return text("%ld clk125 samples on counter edges, %ld of them read late, fb edges within %.0g s of the "
                "sample, slip count never off zero for two cycles; two late samples in a row flagged",
                cycles, late, worst);
}

// Start-up at the default SEARCH
std::string start_up()
{
    auto model = start(ctrl_enable);
    double begin = model->time();
    Poll result = wait_for_lock(*model, "start-up");
    double lock_us = (model->time() - begin) * 1e6;
    long searching = cycles_in(result, calibrate);
    check(searching == search_cycles(128, 16),
          text("CALIBRATE took %ld cycles, expected %ld", searching, search_cycles(128, 16)));
    unsigned status = read(*model, address_status);
    check(status & status_cal_done, "cal_done not set in lock");
    check(!(status & (status_lol | status_cal_fail | status_at_limit)), text("STATUS 0x%02x in lock", status));
    Controls controls = model->controls();
    check(controls.pd_n && controls.win_en && controls.cp_en && !controls.vt_preset && !controls.force_down,
          "analog controls wrong in LOCKED");
    std::string settled = check_settled(*model, right_codes(0.0, 128));
    return text("locked %.1f us after enable, CALIBRATE %ld cycles, %s", lock_us, searching, settled.c_str());
}

// Count windows other than the default
std::string search_window(unsigned select, unsigned window)
{
    auto model = start(ctrl_enable, 0x04 | select);
    double begin = model->time();
    Poll result = wait_for_lock(*model, "search");
    double lock_us = (model->time() - begin) * 1e6;
    long searching = cycles_in(result, calibrate);
    check(searching == search_cycles(window, 16),
          text("CALIBRATE took %ld cycles, expected %ld", searching, search_cycles(window, 16)));
    std::string settled = check_settled(*model, right_codes(0.0, window));
    return text("W %u: locked %.1f us after enable, CALIBRATE %ld cycles, %s", window, lock_us, searching,
                settled.c_str());
}

// 16.0 GHz outside every band
std::string out_of_range(double offset_hz)
{
    double lowest = preset_frequency(31, offset_hz);
    double highest = preset_frequency(0, offset_hz);
    bool above = offset_hz > 0;
    check(above ? lowest > target_hz : highest < target_hz, "bench setup: the offset leaves a band at 16.0 GHz");

    auto model = std::make_unique<LoopModel>(nominal, temperature);
    model->set_frequency_offset(offset_hz);
    write(*model, address_ctrl, ctrl_enable);
    Poll result = poll_state(*model, failed, start_limit);
    check(result.reached, text("not FAILED in %ld cycles (%s)", start_limit, path(result).c_str()));
    check(result.status & status_cal_fail, "cal_fail not set");
    check(std::find(result.states.begin(), result.states.end(), acquire) == result.states.end(),
          text("went through ACQUIRE (%s)", path(result).c_str()));
    Controls controls = model->controls();
    check(!controls.cp_en && !model->lock(), "pump on or lock set in FAILED");
    return text("bands %.2f to %.2f GHz: %s with cal_fail at code %u", lowest / 1e9, highest / 1e9,
                path(result).c_str(), model->bank());
}

std::string out_of_range_high() { return out_of_range(1.5e9); }
std::string out_of_range_low() { return out_of_range(-1.5e9); }

// Residual error that the pump cannot remove
std::string residual_error()
{
    auto model = start(ctrl_enable);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);
    model->set_pump_scale(0.0);
    model->set_frequency_offset(4e6);

    // One fb slip takes 32 / 4 MHz, so two slip periods is ample
    constexpr long limit = 2000;
    Poll result = poll(*model, limit, [](unsigned status) { return (status & status_lol) != 0; });
    check(result.reached, text("no lol within %ld cycles of a 4 MHz error", limit));
    model->run_clk125(4);
    unsigned status = read(*model, address_status);
    check(state_of(status) == failed && !model->lock(),
          text("state %s after lol, expected FAILED", state_names[state_of(status)]));
    return text("lol %.2f us after a 4 MHz error, then FAILED", result.cycles * clk125_period * 1e6);
}

// Residual error with auto_recal: three recalibrations, then FAILED
std::string residual_error_recalibrated()
{
    auto model = start(ctrl_enable | ctrl_auto_recal);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);

    // Put the band in use 4 MHz above the target at the preset, which each search then finds again
    int code = static_cast<int>(model->bank());
    model->set_pump_scale(0.0);
    model->set_frequency_offset(target_hz + 4e6 - preset_frequency(code, 0.0));

    // Each round is a search, 256 quiet cycles and a slip within 1000 cycles
    constexpr long limit = 20000;
    Poll result = poll_state(*model, failed, limit);
    check(result.reached, text("not FAILED within %ld cycles of a 4 MHz error (%s)", limit, path(result).c_str()));
    long calibrations = std::count(result.states.begin(), result.states.end(), calibrate);
    check(calibrations == 3, text("%ld recalibrations before FAILED, expected 3 (%s)", calibrations,
                                  path(result).c_str()));
    check(result.status & status_cal_fail, "cal_fail not set");
    check(result.status & status_lol, "lol not set");
    check(!model->controls().cp_en && !model->lock(), "pump on or lock set in FAILED");
    return text("%s in %.1f us", path(result).c_str(), result.cycles * clk125_period * 1e6);
}

// One sample reads a count late
std::string late_sample()
{
    auto model = start(ctrl_enable);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);

    // Delay the locked edge at T + 4 ns past the sample at T + 5 ns
    constexpr double delay = 1.3e-9;
    std::vector<PhaseSample> log;
    model->log_phase(&log);
    model->reset_watch();
    nudge_sampled_edge(*model, delay);
    model->run_clk125(1000);
    model->log_phase(nullptr);

    double latest = -1.0;
    for (const PhaseSample& sample : log)
        latest = std::max(latest, sample.error);
    check(latest > reference_period / 2, text("no fb edge past the sample point (latest %.3f ns)", latest * 1e9));
    unsigned status = read(*model, address_status);
    check(model->watch().lol_rises == 0 && !(status & status_lol), "the late sample was flagged as lol");
    check(state_of(status) == locked, text("state %s, expected LOCKED", state_names[state_of(status)]));
    return text("one fb edge %.2f ns after ref, past the sample, not flagged", latest * 1e9);
}

// Acquisition with no pump: time out, calibrate once more, fail
std::string acquire_timeout()
{
    // Put 16.0 GHz halfway between two bands, so that no band is within 30 MHz
    int code = code_above_target(0.0);
    check(code >= 0 && code < 31, "bench setup: no pair of bands around 16.0 GHz");
    double offset = target_hz - 0.5 * (preset_frequency(code, 0.0) + preset_frequency(code + 1, 0.0));
    double residual = preset_frequency(code, offset) - target_hz;

    auto model = std::make_unique<LoopModel>(nominal, temperature);
    model->set_frequency_offset(offset);
    model->set_pump_scale(0.0);
    write(*model, address_ctrl, ctrl_enable);
    Poll result = poll_state(*model, failed, 3 * start_limit);
    check(result.reached, text("not FAILED in %ld cycles (%s)", 3 * start_limit, path(result).c_str()));
    check(result.status & status_cal_fail, "cal_fail not set");

    // Compare the path from POWER_UP, since the first read may come before enable takes effect
    if (result.states.front() == off) {
        result.states.erase(result.states.begin());
        result.entries.erase(result.entries.begin());
    }
    const std::vector<unsigned> expected = {power_up, calibrate, acquire, calibrate, acquire, failed};
    check(result.states == expected, text("path %s", path(result).c_str()));
    long first = result.entries[3] - result.entries[2];
    long second = result.entries[5] - result.entries[4];
    check(std::labs(first - 1024) <= 2 && std::labs(second - 1024) <= 2,
          text("ACQUIRE lasted %ld and %ld cycles, expected 1024", first, second));
    return text("bands %.0f MHz either side: %s, ACQUIRE %ld and %ld cycles", std::fabs(residual) / 1e6,
                path(result).c_str(), first, second);
}

// force_down in lock, then recovery by auto_recal
std::string force_down_recovery()
{
    auto model = start(ctrl_enable | ctrl_auto_recal);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);

    write(*model, address_ctrl, ctrl_enable | ctrl_auto_recal | ctrl_force_down);
    model->run_clk125(1);
    check(model->controls().force_down, "force_down output not set in LOCKED");
    Poll lost = poll(*model, 250, [](unsigned status) { return (status & status_lol) != 0; });
    check(lost.reached, "no lol within 2 us of force_down");
    double lost_us = lost.cycles * clk125_period * 1e6;

    // Release force_down and let auto_recal recover
    write(*model, address_ctrl, ctrl_enable | ctrl_auto_recal);
    Poll again = poll_state(*model, locked, start_limit);
    check(again.reached, text("no lock again (%s)", path(again).c_str()));
    check(again.states.front() == calibrate, text("recovery path %s", path(again).c_str()));
    check(again.status & status_lol, "lol not held after recovery");
    std::string settled = check_settled(*model, right_codes(0.0, 128));

    // Clear the sticky flag
    write(*model, address_status, status_lol);
    unsigned status = read(*model, address_status);
    check(!(status & status_lol) && !model->lol(), "lol not cleared by writing 1");
    return text("lol %.2f us after force_down, %s, %s, lol cleared", lost_us, path(again).c_str(),
                settled.c_str());
}

// Loss of lock from a large oscillator shift enters CALIBRATE from LOCKED
std::string recalibrate_from_locked()
{
    constexpr double offset = -400e6;
    auto model = start(ctrl_enable | ctrl_auto_recal);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);
    model->reset_watch();
    model->set_frequency_offset(offset);

    Poll lost = poll_state(*model, calibrate, 2000);
    check(lost.reached, "no return to CALIBRATE after a 400 MHz shift");
    double entry_vtune = model->watch().vtune_max;
    Controls controls = model->controls();
    check(controls.vt_preset && !controls.cp_en && !controls.force_down,
          "CALIBRATE entered from LOCKED without the preset on and the pump off");

    Poll again = poll_state(*model, locked, start_limit);
    check(again.reached, text("no lock again (%s)", path(again).c_str()));
    std::string settled = check_settled(*model, right_codes(offset, 128));
    return text("CALIBRATE from LOCKED after vtune rose to %.2f V, %s", entry_vtune, settled.c_str());
}

// ACQUIRE times out with vtune pulled to the bottom and calibrates again
std::string recalibrate_from_acquire()
{
    auto model = start(ctrl_enable);
    Poll first = poll_state(*model, acquire, start_limit);
    check(first.reached, text("no ACQUIRE (%s)", path(first).c_str()));
    model->reset_watch();
    write(*model, address_ctrl, ctrl_enable | ctrl_force_down);

    Poll timeout = poll_state(*model, calibrate, 1100);
    check(timeout.reached, text("no return to CALIBRATE (%s)", path(timeout).c_str()));
    double entry_vtune = model->watch().vtune_min;
    Controls controls = model->controls();
    check(controls.vt_preset && !controls.cp_en && !controls.force_down,
          "CALIBRATE entered from ACQUIRE without the preset on and the pump off");
    write(*model, address_ctrl, ctrl_enable);

    Poll again = poll_state(*model, locked, start_limit);
    check(again.reached, text("no lock again (%s)", path(again).c_str()));
    unsigned status = read(*model, address_status);
    check(status & status_cal_done, "cal_done not set");
    std::string settled = check_settled(*model, right_codes(0.0, 128));
    return text("CALIBRATE from ACQUIRE after %ld cycles, vtune down to %.2f V, %s", timeout.cycles, entry_vtune,
                settled.c_str());
}

// Drift tracking steps one code, and lock rides through
std::string drift_step(double rate_hz_per_us, int direction)
{
    auto model = start(ctrl_enable | ctrl_track);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);
    unsigned before = model->bank();
    model->reset_watch();

    // Ramp the oscillator until the bank moves
    double offset = 0.0;
    int microseconds = 0;
    while (model->bank() == before && microseconds < 60) {
        offset += rate_hz_per_us;
        model->set_frequency_offset(offset);
        model->run_for(1e-6);
        ++microseconds;
    }
    check(model->bank() != before, text("no step after a %.0f MHz drift", offset / 1e6));
    int step = static_cast<int>(model->bank()) - static_cast<int>(before);
    check(step == direction, text("code %u to %u, expected a step of %+d", before, model->bank(), direction));

    // Hold the drift and let the loop settle on the new band
    std::string settled = check_settled(*model, {model->bank()});
    check(model->watch().lol_rises == 0 && !model->lol(), "lol raised across the step");
    check(!model->vt_hi() && !model->vt_lo(), "window still asserted after settling");
    return text("code %u to %u after %.0f MHz of drift, vtune %.3f to %.3f V, no lol, %s", before, model->bank(),
                offset / 1e6, model->watch().vtune_min, model->watch().vtune_max, settled.c_str());
}

std::string drift_down() { return drift_step(-4e6, -1); }
std::string drift_up() { return drift_step(4e6, +1); }

// Held vt_hi: one step after 64 cycles, then no step inside the hold
std::string drift_hold()
{
    auto model = start(ctrl_enable | ctrl_track);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);
    unsigned before = model->bank();
    model->reset_watch();

    model->override_window(true, false);
    std::vector<long> steps;
    unsigned last = before;
    for (long cycle = 0; cycle < track_run + track_hold; ++cycle) {
        model->run_clk125(1);
        if (model->bank() != last) {
            steps.push_back(cycle);
            last = model->bank();
        }
    }
    model->release_window();
    check(steps.size() == 1, text("%zu steps in %ld cycles of vt_hi, expected 1", steps.size(),
                                  track_run + track_hold));
    check(steps[0] >= track_run && steps[0] <= track_run + 4,
          text("step %ld cycles after vt_hi, expected %ld", steps[0], track_run));
    check(model->bank() + 1 == before, text("code %u to %u, expected one lower", before, model->bank()));
    model->run_clk125(settle_cycles);
    check(model->watch().lol_rises == 0 && model->lock(), "lock lost across the step");
    return text("code %u to %u %ld cycles after vt_hi, none more in the %ld-cycle hold, lock held", before,
                model->bank(), steps[0], track_hold);
}

// Tracking at the end of the bank sets at_limit
std::string band_limit(int code, bool high)
{
    double offset = target_hz - preset_frequency(code, 0.0);
    auto model = std::make_unique<LoopModel>(nominal, temperature);
    model->set_frequency_offset(offset);
    write(*model, address_ctrl, ctrl_enable | ctrl_track);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);
    check(model->bank() == static_cast<unsigned>(code), text("locked at code %u, expected %d", model->bank(), code));

    model->override_window(high, !high);
    model->run_clk125(2 * track_run);
    unsigned status = read(*model, address_status);
    model->release_window();
    check(status & status_at_limit, "at_limit not set");
    check(model->bank() == static_cast<unsigned>(code), text("code moved to %u", model->bank()));
    check(state_of(status) == locked, text("state %s, expected LOCKED", state_names[state_of(status)]));
    return text("%s held at code %d: at_limit set, code kept, lock held", high ? "vt_hi" : "vt_lo", code);
}

std::string limit_low() { return band_limit(0, true); }
std::string limit_high() { return band_limit(31, false); }

// Manual band skips the search
std::string manual_band()
{
    unsigned chosen = right_codes(0.0, 128).front() + 1;
    auto model = std::make_unique<LoopModel>(nominal, temperature);
    write(*model, address_band, chosen);
    write(*model, address_ctrl, ctrl_enable | ctrl_manual_band);
    wait_for_lock(*model, "manual band");
    model->run_clk125(settle_cycles);
    unsigned status = read(*model, address_status);
    check(model->bank() == chosen, text("code %u, expected the written %u", model->bank(), chosen));
    check(!(status & status_cal_done), "cal_done set with no search");
    check(read(*model, address_band) == chosen, "BAND does not read the code in use");
    return text("code %u as written, locked with vtune %.3f V", chosen, model->vtune());
}

// Reset values and register round trips
std::string registers()
{
    auto model = std::make_unique<LoopModel>(nominal, temperature);
    const unsigned reset[5] = {0x00, 0x00, 0x10, 0x00, search_default};
    for (unsigned address = 0; address < 5; ++address) {
        unsigned value = read(*model, address);
        check(value == reset[address], text("0x%x reads 0x%02x after reset, expected 0x%02x", address, value,
                                            reset[address]));
    }
    Controls controls = model->controls();
    check(!controls.pd_n && !controls.win_en && controls.bank == 16, "OFF does not power down with bank 16");

    write(*model, address_cp_trim, 0xfe);
    check(read(*model, address_cp_trim) == 0x02 && model->controls().cp_trim == 2, "CP_TRIM round trip");
    write(*model, address_search, 0xff);
    check(read(*model, address_search) == 0x0f, "SEARCH round trip");
    write(*model, address_ctrl, 0x1e);
    check(read(*model, address_ctrl) == 0x1e, "CTRL round trip");
    check(state_of(read(*model, address_status)) == off, "left OFF with enable clear");
    write(*model, address_status, 0xff);
    check(read(*model, address_status) == 0x00, "STATUS took a write");
    return "reset values, CTRL, CP_TRIM and SEARCH round trips, STATUS read-only but lol";
}

// Unknown addresses raise bus_error and change nothing
std::string unknown_address()
{
    auto model = start(ctrl_enable);
    wait_for_lock(*model, "start-up");
    model->run_clk125(settle_cycles);

    unsigned before[5];
    for (unsigned address = 0; address < 5; ++address)
        before[address] = read(*model, address);
    Controls controls = model->controls();

    for (unsigned address = 5; address < 8; ++address) {
        bool error = false;
        model->write_register(address, 0xff, error);
        check(error, text("no bus_error on a write to 0x%x", address));
        model->read_register(address, error);
        check(error, text("no bus_error on a read of 0x%x", address));
    }

    // A valid access right after shows the error for one cycle only
    for (unsigned address = 0; address < 5; ++address) {
        unsigned after = read(*model, address);
        check(after == before[address], text("0x%x changed from 0x%02x to 0x%02x", address, before[address],
                                              after));
    }
    Controls now = model->controls();
    check(now.bank == controls.bank && now.cp_en == controls.cp_en && now.force_down == controls.force_down &&
              now.cp_trim == controls.cp_trim && now.vt_preset == controls.vt_preset,
          "analog controls changed");
    return "writes and reads of 0x5 to 0x7 raised bus_error, registers and controls unchanged in LOCKED";
}

struct Case {
    const char* name;
    std::function<std::string()> run;
};

}  // namespace

int main()
{
    std::clock_t begin = std::clock();
    nominal = nominal_parameters();
    temperature = nominal.temperature_c;

    // State the parameters
    std::printf("logic: nominal parameters at %.0f C, filter R1 %.1f kohm, C1 %.1f pF, C2 %.2f pF, pump %.0f uA, "
                "preset %.2f V, window %.2f to %.2f V\n",
                temperature, nominal.filter_r1_ohm / 1e3, nominal.filter_c1_f * 1e12, nominal.filter_c2_f * 1e12,
                nominal.pump_gain_a * 1e6, nominal.vpreset_v, nominal.window_low_v, nominal.window_high_v);
    unsigned nearest = right_codes(0.0, 128).front();
    double band_step = preset_frequency(nearest, 0.0) - preset_frequency(nearest + 1, 0.0);
    double kvco = (oscillator_frequency(nominal, nearest, nominal.vpreset_v + 0.1, temperature) -
                   oscillator_frequency(nominal, nearest, nominal.vpreset_v - 0.1, temperature)) / 0.2;
    std::printf("logic: bands at the preset %.3f GHz (code 0) to %.3f GHz (code 31), nearest 16.0 GHz code %s, "
                "%.0f MHz a code and %.0f MHz/V there\n",
                preset_frequency(0, 0.0) / 1e9, preset_frequency(31, 0.0) / 1e9,
                code_list(right_codes(0.0, 128)).c_str(), band_step / 1e6, kvco / 1e6);
    std::fflush(stdout);

    const std::vector<Case> cases = {
        {"count_on_edges", count_on_edges},
        {"registers", registers},
        {"start_up", start_up},
        {"search_window_64", [] { return search_window(0, 64); }},
        {"search_window_256", [] { return search_window(2, 256); }},
        {"out_of_range_high", out_of_range_high},
        {"out_of_range_low", out_of_range_low},
        {"residual_error", residual_error},
        {"residual_error_recalibrated", residual_error_recalibrated},
        {"late_sample", late_sample},
        {"acquire_timeout", acquire_timeout},
        {"force_down_recovery", force_down_recovery},
        {"recalibrate_from_locked", recalibrate_from_locked},
        {"recalibrate_from_acquire", recalibrate_from_acquire},
        {"drift_down", drift_down},
        {"drift_up", drift_up},
        {"drift_hold", drift_hold},
        {"limit_low", limit_low},
        {"limit_high", limit_high},
        {"manual_band", manual_band},
        {"unknown_address", unknown_address},
    };

    // Run every case; a model error ends the run
    int failures = 0;
    for (const Case& c : cases) {
        std::clock_t case_begin = std::clock();
        try {
            std::string reason = c.run();
            std::printf("PASS %s: %s", c.name, reason.c_str());
        } catch (const CheckFailure& failure) {
            ++failures;
            std::printf("FAIL %s: %s", c.name, failure.what());
        } catch (const std::exception& error) {
            std::printf("ERROR %s: %s\n", c.name, error.what());
            std::fprintf(stderr, "logic: error: the model stopped in case %s: %s\n", c.name, error.what());
            return 2;
        }
        std::printf(" (%.1f s)\n", static_cast<double>(std::clock() - case_begin) / CLOCKS_PER_SEC);
        std::fflush(stdout);
    }

    std::printf("failures = %d\n", failures);
    std::fflush(stdout);
    std::fprintf(stderr, "logic: %zu cases in %.1f s\n", cases.size(),
                 static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC);
    return 0;
}
