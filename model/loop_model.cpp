// Event-driven loop around pll_ctrl
#include "loop_parts.h"

#include "Vpll_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>

namespace pllmodel {

namespace {

constexpr double half_period = reference_period / 2;
constexpr double never = std::numeric_limits<double>::infinity();
constexpr double crossing_tolerance = 1e-17;

// The preset switch is about 0.9 kohm at 1.15 V
constexpr double preset_switch_ohm = 900.0;

// CTRL register and its enable and manual band bits
constexpr unsigned ctrl_register = 0x0;
constexpr unsigned ctrl_enable_bit = 0x01;
constexpr unsigned ctrl_manual_bit = 0x08;

// Four-point Gauss-Legendre rule on [-1, 1]
constexpr double gauss_node[4] = {-0.86113631159405258, -0.33998104358485626, 0.33998104358485626,
                                  0.86113631159405258};
constexpr double gauss_weight[4] = {0.34785484513745386, 0.65214515486254614, 0.65214515486254614,
                                    0.34785484513745386};

struct FbEvent {
    enum Kind { logic_rise, logic_fall, detector };
    double time;
    double edge;
    Kind kind;
};

}  // namespace

class LoopModel::Engine {
public:
    Engine(const Parameters& parameters, double temperature_c);

    void run_until(double stop, long clk125_edges);
    void bus_access(unsigned address, unsigned data, bool write, unsigned& rdata, bool& error);
    void evaluate();
    double set_loop_state(double vtune, double fb_lag_s);
    double temperature_at(double t) const;
    double oscillator_hz() const;

    Parameters parameters;
    Oscillator oscillator;
    PumpTable pump;
    ChargeCurves charge_curve;
    LoopFilter filter;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vpll_ctrl> top;

    // Time and reference
    double now = 0.0;
    long ref_index = 0;

    // Oscillator and fb path
    double phase = 0.0;
    double frequency_offset = 0.0;
    bool open = false;
    double open_hz = 0.0;
    double extra_delay = 0.0;
    double fb_shift = 0.0;
    double ref_shift = 0.0;
    double ref_detect_at = never;
    double ref_detect_edge = 0.0;
    std::deque<FbEvent> fb_events;

    // Detector
    bool up = false;
    bool down = false;
    double ref_edge = 0.0;
    double fb_edge = 0.0;
    double reset_at = never;
    double blind_until = -never;
    double last_error = 0.0;
    std::vector<PhaseSample>* phase_log = nullptr;

    // Charge of the comparison under way, when the pump follows the charge curve
    double pulse_charge = 0.0;
    double overlap_current = 0.0;

    // Pump and window
    double current_scale = 0.0;
    double pump_scale = 1.0;
    bool window_forced = false;
    bool forced_hi = false;
    bool forced_lo = false;
    bool hi = false;
    bool lo = false;

    // Controls
    bool controls_forced = false;
    Controls forced;
    Controls active;

    // Temperature
    double temperature = 0.0;
    double ramp_rate = 0.0;
    double ramp_stop = 0.0;
    double ramp_start = 0.0;

    // Monitoring
    Watch watch;
    bool lol_level = false;
    long clk125_rises = 0;

private:
    double pump_current() const;
    double phase_gain(const LoopFilter::Trajectory& path, const Oscillator::Tuning& tuning, double tau) const;
    double crossing(const LoopFilter::Trajectory& path, const Oscillator::Tuning& tuning, double limit) const;
    void schedule_fb(double crossing_time, double oscillator_hz);
    double step_to(double target);
    void handle_events();
    void update_window();
    void detector_ref(double t, double edge);
    void detector_fb(double t, double edge);
    void compare(double t);
};

LoopModel::Engine::Engine(const Parameters& p, double temperature_c)
    : parameters(p),
      oscillator(p),
      pump(p),
      charge_curve(p.pump_charge, p.vpreset_v),
      filter(p, preset_switch_ohm),
      context(std::make_unique<VerilatedContext>()),
      temperature(temperature_c)
{
    top = std::make_unique<Vpll_ctrl>(context.get(), "pll_ctrl");

    double up_preset = pump.up(p.vpreset_v);
    double down_preset = pump.down(p.vpreset_v);
    if (up_preset <= 0 || down_preset <= 0)
        throw ModelError("pump_current rows give no current at vpreset_v");

    // Take the static currents as they are when the charge curve sets each comparison's charge
    // The curve holds the static phase error itself, so the detector sees the edges unshifted.
    if (!charge_curve.empty()) {
        current_scale = 1.0;
    } else {
        // Scale the pump so that its mean gain at vpreset is pump_gain_a
        current_scale = p.pump_gain_a / (0.5 * (up_preset + down_preset));

        // The up/down mismatch during the overlap already offsets the loop by overlap (Idn - Iup) / min(Iup, Idn).
        // The detector sees fb or ref delayed by the remainder, which puts the settled error at pump_offset_s;
        // a delay rather than an advance keeps every detector event after the edge that causes it.
        double mismatch_offset = p.pfd_overlap_s * (down_preset - up_preset) / std::min(up_preset, down_preset);
        fb_shift = std::max(0.0, mismatch_offset - p.pump_offset_s);
        ref_shift = std::max(0.0, p.pump_offset_s - mismatch_offset);
        if (ref_shift >= reference_period)
            throw ModelError("pump_offset_s is more than a reference period");
    }

    watch.vtune_min = watch.vtune_max = filter.voltage(LoopFilter::tune);
    active.bank = 16;
}

double LoopModel::Engine::temperature_at(double t) const
{
    if (ramp_rate == 0.0)
        return temperature;
    double value = temperature + ramp_rate * (t - ramp_start);
    return ramp_rate > 0 ? std::min(value, ramp_stop) : std::max(value, ramp_stop);
}

double LoopModel::Engine::oscillator_hz() const
{
    return oscillator.frequency(static_cast<int>(active.bank), filter.voltage(LoopFilter::tune),
                                temperature_at(now)) +
           frequency_offset;
}

// Pump current into the filter input, constant until the next event
double LoopModel::Engine::pump_current() const
{
    if (!active.pd_n)
        return 0.0;
    bool up_on = active.cp_en && up;
    bool down_on = (active.cp_en && down) || active.force_down;
    if (!up_on && !down_on)
        return 0.0;

    // Balance the comparison's charge during the overlap when the charge curve is given
    if (!charge_curve.empty() && active.cp_en && up && down)
        return overlap_current;

    // The pump sees the filter input node
    double volts = filter.voltage(LoopFilter::input);
    double gain = current_scale * pump_scale * parameters.pump_trim[active.cp_trim & 3];
    return gain * ((up_on ? pump.up(volts) : 0.0) - (down_on ? pump.down(volts) : 0.0));
}

// Oscillator phase gained in tau, in fb cycles
double LoopModel::Engine::phase_gain(const LoopFilter::Trajectory& path, const Oscillator::Tuning& tuning,
                                     double tau) const
{
    if (open)
        return open_hz * tau;
    double sum = 0.0;
    for (int j = 0; j < 4; ++j)
        sum += gauss_weight[j] * tuning.value(path.vtune(0.5 * tau * (1 + gauss_node[j])));
    return (0.5 * tau * sum + frequency_offset * tau) / divide_ratio;
}

// Time into the interval at which the phase reaches one whole fb cycle
double LoopModel::Engine::crossing(const LoopFilter::Trajectory& path, const Oscillator::Tuning& tuning,
                                   double limit) const
{
    auto rate = [&](double tau) {
        return open ? open_hz : (tuning.value(path.vtune(tau)) + frequency_offset) / divide_ratio;
    };

    // Newton steps on the exact trajectory, kept inside a bracket
    double low = 0.0;
    double high = limit;
    double tau = std::clamp((1.0 - phase) / rate(0.0), low, high);
    for (int i = 0; i < 100; ++i) {
        double miss = phase + phase_gain(path, tuning, tau) - 1.0;
        if (miss < 0)
            low = tau;
        else
            high = tau;
        double next = tau - miss / rate(tau);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        if (std::fabs(next - tau) < crossing_tolerance || high - low < crossing_tolerance)
            return next;
        tau = next;
    }
    throw ModelError("fb edge search did not converge");
}

void LoopModel::Engine::schedule_fb(double crossing_time, double oscillator_hz)
{
    double edge = crossing_time + parameters.divider_delay_s + extra_delay;
    double high_time = open ? 0.5 / open_hz : 0.5 * divide_ratio / oscillator_hz;

    // A delayed edge keeps its fall where it was, and never less than half a high time after the
    // rise, so that a delay longer than the high time does not swallow the next rising edge.
    double fall = std::max(edge - extra_delay + high_time, edge + 0.5 * high_time);
    extra_delay = 0.0;

    auto insert = [&](const FbEvent& event) {
        auto place = std::upper_bound(fb_events.begin(), fb_events.end(), event.time,
                                      [](double t, const FbEvent& e) { return t < e.time; });
        fb_events.insert(place, event);
    };
    insert({edge, edge, FbEvent::logic_rise});
    insert({fall, edge, FbEvent::logic_fall});
    insert({edge + fb_shift, edge, FbEvent::detector});
}

// Advance the filter and the oscillator exactly to target, or to an earlier fb edge found on the way
double LoopModel::Engine::step_to(double target)
{
    double tau = std::max(0.0, target - now);
    double current = pump_current();
    bool preset = active.pd_n && active.vt_preset;
    LoopFilter::Trajectory path = filter.trajectory(current, preset);

    bool running = open || active.pd_n;
    double end_phase = phase;
    if (running && tau > 0) {
        Oscillator::Tuning tuning;
        if (!open)
            tuning = oscillator.tuning(static_cast<int>(active.bank), temperature_at(now));
        end_phase = phase + phase_gain(path, tuning, tau);
        if (end_phase >= 2.0)
            throw ModelError("more than one fb edge between two reference edges");

        // Find the oscillator edge and queue its fb edges
        if (end_phase >= 1.0) {
            double edge_tau = crossing(path, tuning, tau);
            double hz = open ? open_hz * divide_ratio : tuning.value(path.vtune(edge_tau)) + frequency_offset;
            schedule_fb(now + edge_tau, hz);
            if (fb_events.front().time < target) {
                target = fb_events.front().time;
                tau = std::max(0.0, target - now);
                end_phase = phase + phase_gain(path, tuning, tau);
            }
            end_phase = std::max(0.0, end_phase - 1.0);
        }
    }

    // Count the charge of a lone up or down pulse
    if (!charge_curve.empty() && up != down)
        pulse_charge += current * tau;

    filter.advance(tau, current, preset);
    phase = end_phase;
    now = target;
    return now;
}

void LoopModel::Engine::update_window()
{
    if (window_forced) {
        hi = forced_hi;
        lo = forced_lo;
    } else if (!active.pd_n || !active.win_en || !parameters.window_given) {
        hi = lo = false;
    } else {
        double v = filter.voltage(LoopFilter::tune);
        const Parameters& p = parameters;
        if (!hi && v > p.window_high_v)
            hi = true;
        else if (hi && v < p.window_high_v - p.window_hysteresis_v)
            hi = false;
        if (!lo && v < p.window_low_v)
            lo = true;
        else if (lo && v > p.window_low_v + p.window_hysteresis_v)
            lo = false;
    }
    top->vt_hi = hi;
    top->vt_lo = lo;
}

void LoopModel::Engine::evaluate()
{
    context->time(static_cast<std::uint64_t>(now * 1e12));
    bool clk125_before = top->clk125;
    top->eval();

    // Read the controls
    if (controls_forced) {
        active = forced;
    } else {
        active.bank = top->bank;
        active.pd_n = top->pd_n;
        active.win_en = top->win_en;
        active.cp_en = top->cp_en;
        active.force_down = top->force_down;
        active.vt_preset = top->vt_preset;
        active.cp_trim = top->cp_trim;
    }

    // Count edges
    if (top->lol && !lol_level)
        ++watch.lol_rises;
    lol_level = top->lol;
    if (top->clk125 && !clk125_before)
        ++clk125_rises;
}

void LoopModel::Engine::compare(double t)
{
    reset_at = t + parameters.pfd_overlap_s;
    last_error = fb_edge - ref_edge;
    if (phase_log)
        phase_log->push_back({ref_edge, last_error});

    // Deliver the rest of the curve's charge for this phase error during the overlap
    //   q_total = k Q(error),  I_overlap = (q_total - q_pulse) / pfd_overlap_s
    if (!charge_curve.empty()) {
        double volts = filter.voltage(LoopFilter::input);
        double gain = pump_scale * parameters.pump_trim[active.cp_trim & 3];
        double total = gain * charge_curve.net_charge(last_error, volts, pump.up(volts), pump.down(volts));
        overlap_current = (total - pulse_charge) / parameters.pfd_overlap_s;
    }
}

void LoopModel::Engine::detector_ref(double t, double edge)
{
    if (t < blind_until || up)
        return;
    up = true;
    ref_edge = edge;
    if (down)
        compare(t);
}

void LoopModel::Engine::detector_fb(double t, double edge)
{
    if (t < blind_until || down)
        return;
    down = true;
    fb_edge = edge;
    if (up)
        compare(t);
}

void LoopModel::Engine::handle_events()
{
    update_window();
    double v = filter.voltage(LoopFilter::tune);
    watch.vtune_min = std::min(watch.vtune_min, v);
    watch.vtune_max = std::max(watch.vtune_max, v);

    // fb edges
    while (!fb_events.empty() && fb_events.front().time <= now) {
        FbEvent event = fb_events.front();
        fb_events.pop_front();
        if (event.kind == FbEvent::detector) {
            detector_fb(now, event.edge);
        } else {
            top->fb = event.kind == FbEvent::logic_rise;
            evaluate();
        }
    }

    // Reference edges, rising at even indices
    if (ref_index * half_period <= now) {
        bool rising = ref_index % 2 == 0;
        ++ref_index;
        if (rising) {
            ref_detect_at = now + ref_shift;
            ref_detect_edge = now;
        }
        top->ref_clk = rising;
        evaluate();
    }

    // Reference edges as the detector sees them
    if (ref_detect_at <= now) {
        detector_ref(now, ref_detect_edge);
        ref_detect_at = never;
    }

    // Detector reset
    if (reset_at <= now) {
        up = down = false;
        pulse_charge = 0.0;
        overlap_current = 0.0;
        blind_until = reset_at + parameters.pfd_blind_s;
        reset_at = never;
    }
}

void LoopModel::Engine::run_until(double stop, long clk125_edges)
{
    long target_rises = clk125_rises + clk125_edges;
    while (true) {
        if (clk125_edges > 0 && clk125_rises >= target_rises)
            return;
        if (clk125_edges == 0 && now >= stop)
            return;

        double next = ref_index * half_period;
        if (!fb_events.empty())
            next = std::min(next, fb_events.front().time);
        next = std::min({next, reset_at, ref_detect_at});
        if (clk125_edges == 0)
            next = std::min(next, stop);
        step_to(next);
        handle_events();
    }
}

void LoopModel::Engine::bus_access(unsigned address, unsigned data, bool write, unsigned& rdata, bool& error)
{
    if (address > 7)
        throw ModelError("bus address " + std::to_string(address) + " does not fit bus_addr[2:0]");
    if (data > 255)
        throw ModelError("bus data " + std::to_string(data) + " does not fit bus_wdata[7:0]");
    top->bus_addr = static_cast<std::uint8_t>(address);
    top->bus_wdata = static_cast<std::uint8_t>(data);
    top->bus_write = write;
    top->bus_read = !write;
    evaluate();

    // Hold the strobe over one clk125 rising edge
    double give_up = now + 100 * reference_period;
    long rises = clk125_rises;
    while (clk125_rises == rises) {
        if (now > give_up)
            throw ModelError("clk125 does not run, so the bus cannot be accessed");
        run_until(never, 1);
    }
    rdata = top->bus_rdata;
    error = top->bus_error;

    top->bus_write = 0;
    top->bus_read = 0;
    evaluate();
}

double LoopModel::Engine::set_loop_state(double vtune, double fb_lag_s)
{
    filter.set_all(vtune);

    // Drop fb with the queued fall gone, so that the first new edge rises from low
    fb_events.clear();
    top->fb = 0;
    evaluate();
    up = down = false;
    reset_at = never;
    pulse_charge = 0.0;
    overlap_current = 0.0;
    ref_detect_at = never;
    blind_until = -never;
    extra_delay = 0.0;

    // Pick the first reference rising edge that the fb edge can still follow
    long rising = ref_index + ref_index % 2;
    while (rising * half_period + fb_lag_s - parameters.divider_delay_s < now)
        rising += 2;
    double crossing_time = rising * half_period + fb_lag_s - parameters.divider_delay_s;

    // vtune holds still until the first edge, so the phase follows from the frequency alone
    double rate = open ? open_hz : oscillator_hz() / divide_ratio;
    phase = 1.0 - (crossing_time - now) * rate;
    watch.vtune_min = std::min(watch.vtune_min, vtune);
    watch.vtune_max = std::max(watch.vtune_max, vtune);
    return rising * half_period;
}

// Public interface
LoopModel::LoopModel(const Parameters& parameters, double temperature_c)
    : engine_(std::make_unique<Engine>(parameters, temperature_c))
{
    Engine& e = *engine_;
    e.filter.set_all(0.0);
    e.top->ref_clk = 0;
    e.top->fb = 0;
    e.top->rst_n = 1;
    e.top->vt_hi = 0;
    e.top->vt_lo = 0;
    e.top->bus_addr = 0;
    e.top->bus_wdata = 0;
    e.top->bus_write = 0;
    e.top->bus_read = 0;
    e.evaluate();

    // Run ref with rst_n high before asserting it. Verilator starts every flip-flop at zero, so a reset
    // held low from the start gives no edge and the clk125 domain would never see it.
    run_for(20e-9);
    reset(10.5e-9);
    reset_watch();
}

LoopModel::~LoopModel() = default;

void LoopModel::run_for(double seconds)
{
    if (!(seconds >= 0))
        throw ModelError("run_for needs a time of at least zero");
    engine_->run_until(engine_->now + seconds, 0);
}

void LoopModel::run_clk125(long cycles)
{
    if (cycles < 0)
        throw ModelError("run_clk125 needs a count of at least zero");
    if (cycles > 0)
        engine_->run_until(never, cycles);
}

double LoopModel::time() const { return engine_->now; }

void LoopModel::write_register(unsigned address, unsigned data, bool& error)
{
    // Refuse a loop without window thresholds outside a manual band, where pll_ctrl tracks on the flags
    if (!engine_->parameters.window_given && address == ctrl_register && (data & ctrl_enable_bit) &&
        !(data & ctrl_manual_bit))
        throw ModelError("the parameters give no window thresholds, which pll_ctrl reads outside a manual band");
    unsigned unused = 0;
    engine_->bus_access(address, data, true, unused, error);
}

unsigned LoopModel::read_register(unsigned address, bool& error)
{
    unsigned data = 0;
    engine_->bus_access(address, 0, false, data, error);
    return data;
}

void LoopModel::write_register(unsigned address, unsigned data)
{
    bool error = false;
    write_register(address, data, error);
    if (error)
        throw ModelError("bus_error on a write to address " + std::to_string(address));
}

unsigned LoopModel::read_register(unsigned address)
{
    bool error = false;
    unsigned data = read_register(address, error);
    if (error)
        throw ModelError("bus_error on a read of address " + std::to_string(address));
    return data;
}

double LoopModel::vtune() const { return engine_->filter.voltage(LoopFilter::tune); }

unsigned LoopModel::bank() const { return engine_->active.bank; }

unsigned LoopModel::state() { return (read_register(1) >> 5) & 7; }

bool LoopModel::lock() const { return engine_->top->lock; }

bool LoopModel::lol() const { return engine_->top->lol; }

bool LoopModel::vt_hi() const { return engine_->hi; }

bool LoopModel::vt_lo() const { return engine_->lo; }

Controls LoopModel::controls() const { return engine_->active; }

double LoopModel::phase_error_s() const { return engine_->last_error; }

double LoopModel::frequency_hz() const { return engine_->oscillator_hz(); }

double LoopModel::temperature_c() const { return engine_->temperature_at(engine_->now); }

void LoopModel::set_temperature(double c)
{
    engine_->temperature = c;
    engine_->ramp_rate = 0.0;
}

void LoopModel::set_temperature_ramp(double c_per_s, double stop_c)
{
    Engine& e = *engine_;
    e.temperature = e.temperature_at(e.now);
    e.ramp_start = e.now;
    e.ramp_rate = c_per_s;
    e.ramp_stop = stop_c;
}

void LoopModel::set_frequency_offset(double hz) { engine_->frequency_offset = hz; }

void LoopModel::open_loop(double fb_hz)
{
    if (!(fb_hz > 0 && fb_hz < 1 / reference_period * 1.5))
        throw ModelError("open_loop needs an fb frequency above 0 and below 750 MHz");
    engine_->open = true;
    engine_->open_hz = fb_hz;
}

void LoopModel::close_loop() { engine_->open = false; }

void LoopModel::delay_next_fb_edge(double seconds) { engine_->extra_delay = seconds; }

void LoopModel::set_pump_scale(double k)
{
    if (!(k >= 0))
        throw ModelError("set_pump_scale needs a factor of at least zero");
    engine_->pump_scale = k;
}

void LoopModel::override_window(bool hi, bool lo)
{
    engine_->window_forced = true;
    engine_->forced_hi = hi;
    engine_->forced_lo = lo;
}

void LoopModel::release_window() { engine_->window_forced = false; }

void LoopModel::override_controls(const Controls& controls)
{
    if (controls.bank > 31 || controls.cp_trim > 3)
        throw ModelError("override_controls: bank or cp_trim out of range");
    engine_->controls_forced = true;
    engine_->forced = controls;
    engine_->active = controls;
}

void LoopModel::release_controls()
{
    engine_->controls_forced = false;
    engine_->evaluate();
}

double LoopModel::set_loop_state(double vtune, double fb_lag_s) { return engine_->set_loop_state(vtune, fb_lag_s); }

void LoopModel::reset(double seconds)
{
    engine_->top->rst_n = 0;
    engine_->evaluate();
    run_for(seconds);
    engine_->top->rst_n = 1;
    engine_->evaluate();
}

void LoopModel::reset_watch()
{
    Engine& e = *engine_;
    e.watch.lol_rises = 0;
    e.watch.vtune_min = e.watch.vtune_max = vtune();
}

const Watch& LoopModel::watch() const { return engine_->watch; }

void LoopModel::log_phase(std::vector<PhaseSample>* samples) { engine_->phase_log = samples; }

}  // namespace pllmodel
