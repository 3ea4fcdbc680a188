// pll16g loop model
#pragma once

#include <array>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace pllmodel {

// Bad input or a run that cannot go on
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Parameter file, in SI units
struct VcoPoint {
    double temperature_c;
    int code;
    double vtune;
    double frequency;
};

struct PumpPoint {
    double vtune;
    double up;
    double down;
};

struct DutyPoint {
    bool up;
    double duty;
    double net_charge;
};

// volts is the held pump output; a row without it is taken at vpreset_v
struct ChargePoint {
    double phase;
    double net_charge;
    double volts = std::numeric_limits<double>::quiet_NaN();
};

struct GainPoint {
    double volts;
    double gain;
};

struct Parameters {
    std::string corner;
    double temperature_c = 0.0;
    double filter_r1_ohm = 0.0;
    double filter_c1_f = 0.0;
    double filter_c2_f = 0.0;
    double filter_r3_ohm = 0.0;
    double filter_c3_f = 0.0;
    double tune_load_f = 0.0;
    std::vector<VcoPoint> vco;
    std::vector<PumpPoint> pump_current;
    std::vector<DutyPoint> pump_duty;
    std::vector<ChargePoint> pump_charge;  // none: the pump is pump_gain_a times the phase error
    std::vector<GainPoint> pump_gain;      // none: pump_gain_a at every voltage
    double pump_gain_a = 0.0;
    double pump_offset_s = 0.0;
    std::array<double, 4> pump_trim{};  // pump current at each cp_trim code over the current at code 0
    double pump_sense_r_ohm = 0.0;  // the pump's sense branch on the filter input, none when 0
    double pump_sense_c_f = 0.0;
    double pfd_overlap_s = 0.0;
    double pfd_blind_s = 0.0;
    double divider_delay_s = 0.0;
    double vpreset_v = 0.0;
    double window_low_v = 0.0;
    double window_high_v = 0.0;
    double window_hysteresis_v = 0.0;
    bool window_given = true;  // false: the window flags stay low, which only a manual band allows
    double vtune_min_v = 0.0;
    double vtune_max_v = 0.0;
};

// Read a parameter file; throws ModelError on an unknown or missing key or a bad number
Parameters read_parameters(const std::string& path);

// The plan's values at 27 C
Parameters nominal_parameters();

// Pump gain near lock with the filter at volts, straight between the pump_gain rows and level beyond them
double pump_gain_at(const Parameters& parameters, double volts);

// Oscillator frequency f(code, vtune, T) from the vco rows; throws if the code has no rows
double oscillator_frequency(const Parameters& parameters, int code, double vtune, double temperature_c);

// Analog controls from pll_ctrl
struct Controls {
    unsigned bank = 16;
    bool pd_n = false;
    bool win_en = false;
    bool cp_en = false;
    bool force_down = false;
    bool vt_preset = false;
    unsigned cp_trim = 0;
};

// One detector comparison: ref edge time and fb edge minus ref edge
struct PhaseSample {
    double time;
    double error;
};

// Counts and extremes since the last reset_watch()
struct Watch {
    long lol_rises = 0;
    double vtune_min = 0.0;
    double vtune_max = 0.0;
};

class LoopModel {
public:
    // Runs ref for 20 ns, then holds rst_n low for 10.5 ns, which leaves every register at reset
    LoopModel(const Parameters& parameters, double temperature_c);
    ~LoopModel();
    LoopModel(const LoopModel&) = delete;
    LoopModel& operator=(const LoopModel&) = delete;

    // Advance time
    void run_for(double seconds);
    void run_clk125(long cycles);  // up to just after that many clk125 rising edges
    double time() const;           // seconds since construction

    // Bus access over one clk125 rising edge; error is bus_error just after that edge
    void write_register(unsigned address, unsigned data, bool& error);
    unsigned read_register(unsigned address, bool& error);

    // Same, throwing ModelError on bus_error
    void write_register(unsigned address, unsigned data);
    unsigned read_register(unsigned address);

    // Probes, free of side effects except state(), which reads STATUS over the bus
    double vtune() const;
    unsigned bank() const;
    unsigned state();
    bool lock() const;
    bool lol() const;
    bool vt_hi() const;
    bool vt_lo() const;
    Controls controls() const;      // as the analog blocks see them
    double phase_error_s() const;   // fb edge minus ref edge at the last comparison
    double frequency_hz() const;    // oscillator frequency now
    double temperature_c() const;

    // Temperature; a ramp runs from now at c_per_s until stop_c is reached
    void set_temperature(double c);
    void set_temperature_ramp(double c_per_s, double stop_c);

    // Oscillator and fb path
    void set_frequency_offset(double hz);     // added to f(code, vtune, T)
    void open_loop(double fb_hz);             // fb from a steady source instead of the oscillator
    void close_loop();                        // fb from the oscillator again, from its present phase
    void delay_next_fb_edge(double seconds);  // one fb edge late, the ones after it in place

    // Pump and window
    void set_pump_scale(double k);            // both pump currents times k, so 0 stops acquisition
    void override_window(bool hi, bool lo);   // vt_hi and vt_lo held whatever vtune does
    void release_window();

    // Analog controls held at fixed values, pll_ctrl's outputs ignored until released
    void override_controls(const Controls& controls);
    void release_controls();

    // Start state: every filter node at vtune, the next fb edge lag after a ref rising edge; returns that edge's time
    double set_loop_state(double vtune, double fb_lag_s);

    // Asynchronous reset of pll_ctrl, held for the given time
    void reset(double seconds);

    // Monitoring
    void reset_watch();
    const Watch& watch() const;
    void log_phase(std::vector<PhaseSample>* samples);  // appends every comparison; nullptr stops

private:
    class Engine;
    std::unique_ptr<Engine> engine_;
};

}  // namespace pllmodel
