// Loop model tests with known answers
#include "loop_parts.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace pllmodel;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

int passed = 0;
int failed = 0;
std::string pllmodel_path = "build/bin/pllmodel";
const std::string cases = "tests/cases/";

// Result bookkeeping
void check(bool ok, const std::string& label, const std::string& detail)
{
    std::printf("  %s  %s: %s\n", ok ? "pass" : "FAIL", label.c_str(), detail.c_str());
    std::fflush(stdout);
    ++(ok ? passed : failed);
}

void check_near(const std::string& label, double measured, double expected, double tolerance)
{
    char detail[160];
    std::snprintf(detail, sizeof detail, "%.9g (expected %.9g within %.3g)", measured, expected, tolerance);
    check(std::fabs(measured - expected) <= tolerance, label, detail);
}

void begin_case(const std::string& name)
{
    std::printf("case %s\n", name.c_str());
    std::fflush(stdout);
}

// With C3 and the load near zero the filter is C2 beside R1 and C1, whose step response is known
void filter_second_order()
{
    begin_case("filter step response, second order");
    Parameters p = nominal_parameters();
    p.filter_c3_f = 1e-20;
    p.tune_load_f = 0.0;
    LoopFilter filter(p, 900.0);
    filter.set_all(0.0);

    const double current = 300e-6;
    double c1 = p.filter_c1_f;
    double c2 = p.filter_c2_f;
    double r1 = p.filter_r1_ohm;
    double tau = r1 * c1 * c2 / (c1 + c2);
    double t = 0.0;
    for (double next : {0.5 * ns, 2 * ns, 10 * ns, 40 * ns}) {
        filter.advance(next - t, current, false);
        t = next;
        double expected = current * t / (c1 + c2) +
                          current * r1 * std::pow(c1 / (c1 + c2), 2) * (1 - std::exp(-t / tau));
        char label[64];
        std::snprintf(label, sizeof label, "filter input at %g ns (V)", t / ns);
        check_near(label, filter.voltage(LoopFilter::input), expected, 1e-7 * expected);
    }
}

// The full filter keeps its charge and ramps with fixed offsets once its modes have died away
void filter_third_order()
{
    begin_case("filter step response, third order");
    Parameters p = nominal_parameters();
    LoopFilter filter(p, 900.0);
    filter.set_all(1.0);

    const double current = -250e-6;
    double c1 = p.filter_c1_f;
    double c2 = p.filter_c2_f;
    double c3 = p.filter_c3_f + p.tune_load_f;
    double total = c1 + c2 + c3;
    double slope = current / total;

    // Advance in uneven steps that add up to 300 ns
    double t = 0.0;
    for (double step : {0.3 * ns, 1.7 * ns, 8 * ns, 90 * ns, 200 * ns}) {
        filter.advance(step, current, false);
        t += step;
        double charge = c2 * filter.voltage(LoopFilter::input) + c1 * filter.voltage(LoopFilter::zero) +
                        c3 * filter.voltage(LoopFilter::tune) - total * 1.0;
        char label[64];
        std::snprintf(label, sizeof label, "charge after %g ns (fC)", t / ns);
        check_near(label, charge * 1e15, current * t * 1e15, 1e-6);
    }

    // In the ramp, C3 draws c3 slope through R3 and C1 draws c1 slope through R1
    double input_over_tune = p.filter_r3_ohm * c3 * slope;
    double input_over_zero = p.filter_r1_ohm * c1 * slope;
    double tune = (total * 1.0 + current * t - c2 * input_over_tune - c1 * (input_over_tune - input_over_zero)) / total;
    check_near("vtune in the ramp", filter.voltage(LoopFilter::tune), tune, 1e-9);
    check_near("input above vtune", filter.voltage(LoopFilter::input) - filter.voltage(LoopFilter::tune),
               input_over_tune, 1e-9);

    // One long step gives the same state as many short ones
    LoopFilter once(p, 900.0);
    once.set_all(1.0);
    once.advance(t, current, false);
    check_near("one step against five", once.voltage(LoopFilter::tune), filter.voltage(LoopFilter::tune), 1e-12);

    // The preset pulls every node to vpreset
    filter.advance(20e-6, 0.0, true);
    check_near("preset after 20 us", filter.voltage(LoopFilter::tune), p.vpreset_v, 1e-9);
}

// The pump's sense branch keeps the filter's charge, trails the input by its own time constant in a
// ramp, and with no resistance acts as more C2
void filter_sense_branch()
{
    begin_case("filter with the pump's sense branch");
    Parameters p = nominal_parameters();
    p.pump_sense_r_ohm = 20e3;
    p.pump_sense_c_f = 1e-12;
    LoopFilter filter(p, 900.0);
    filter.set_all(1.0);

    const double current = 200e-6;
    double c1 = p.filter_c1_f;
    double c2 = p.filter_c2_f;
    double c3 = p.filter_c3_f + p.tune_load_f;
    double cs = p.pump_sense_c_f;
    double total = c1 + c2 + c3 + cs;
    double t = 0.0;
    for (double step : {0.4 * ns, 3 * ns, 25 * ns, 972 * ns}) {
        filter.advance(step, current, false);
        t += step;
        double charge = c2 * filter.voltage(LoopFilter::input) + c1 * filter.voltage(LoopFilter::zero) +
                        c3 * filter.voltage(LoopFilter::tune) + cs * filter.voltage(LoopFilter::sense) - total;
        char label[64];
        std::snprintf(label, sizeof label, "charge after %g ns (fC)", t / ns);
        check_near(label, charge * 1e15, current * t * 1e15, 1e-6);
    }
    double slope = current / total;
    check_near("input above the sense node in the ramp (mV)",
               (filter.voltage(LoopFilter::input) - filter.voltage(LoopFilter::sense)) * 1e3,
               p.pump_sense_r_ohm * cs * slope * 1e3, 1e-6);

    // Without resistance the branch is 0.3 pF more on the input
    Parameters shorted = nominal_parameters();
    shorted.pump_sense_r_ohm = 1.0;
    shorted.pump_sense_c_f = 0.3e-12;
    Parameters wider = nominal_parameters();
    wider.filter_c2_f += 0.3e-12;
    ClosedLoop a = closed_loop(shorted, 160e6, shorted.pump_gain_a);
    ClosedLoop b = closed_loop(wider, 160e6, wider.pump_gain_a);
    check_near("1 ohm branch against a larger C2 (MHz)", a.bandwidth_hz / 1e6, b.bandwidth_hz / 1e6,
               1e-3 * b.bandwidth_hz / 1e6);
    check_near("1 ohm branch against a larger C2, peaking (dB)", a.peaking_db, b.peaking_db, 1e-3);
    std::vector<double> step_a = linear_step(shorted, 160e6, shorted.pump_gain_a, 50 * ps, 200);
    std::vector<double> step_b = linear_step(wider, 160e6, wider.pump_gain_a, 50 * ps, 200);
    double worst = 0.0;
    for (std::size_t k = 0; k < step_a.size() && k < step_b.size(); ++k)
        worst = std::max(worst, std::fabs(step_a[k] - step_b[k]));
    check_near("1 ohm branch against a larger C2, linear step (ps)", worst / ps, 0.0, 1e-3);
}

// With the pump off, fb runs at f / 32 with the divider delay
void open_loop_period()
{
    begin_case("fb period at a fixed vtune");
    Parameters p = nominal_parameters();
    const int code = 14;
    const double vtune = 1.2;
    LoopModel model(p, 27.0);
    Controls controls;
    controls.bank = code;
    controls.pd_n = true;
    model.override_controls(controls);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    double edge = model.set_loop_state(vtune, 30 * ps);
    model.run_for(edge - model.time() + 400 * ns);

    double expected = divide_ratio / oscillator_frequency(p, code, vtune, 27.0);
    std::size_t n = samples.size();
    check(n >= 150, "comparisons", std::to_string(n));
    if (n < 2)
        return;
    double period = reference_period + (samples[n - 1].error - samples[0].error) / static_cast<double>(n - 1);
    check_near("fb period (ps)", period / ps, expected / ps, 1e-3);
    check_near("first fb lag (ps)", samples[0].error / ps, 30.0, 1e-3);
    check_near("vtune held (V)", model.vtune(), vtune, 1e-12);
}

// fb edges while force_down pulls vtune, against a fine integration of the same trajectory
void falling_vtune_edges()
{
    begin_case("fb edges while vtune falls");

    // A tenth of the pump current keeps the filter input far above the down source's compliance
    Parameters p = nominal_parameters();
    for (PumpPoint& row : p.pump_current) {
        row.up *= 0.1;
        row.down *= 0.1;
    }
    p.pump_gain_a *= 0.1;
    const int code = 14;
    const double start_vtune = 1.3;
    const double down_current = 30e-6;
    LoopModel model(p, 27.0);
    Controls controls;
    controls.bank = code;
    controls.pd_n = true;
    controls.force_down = true;
    model.override_controls(controls);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    double start = model.time();
    double first_ref = model.set_loop_state(start_vtune, 0.0);
    double stop = first_ref + 40 * ns;
    model.run_for(stop - start);

    // Integrate the fb phase by Simpson's rule in 0.5 ps steps
    Oscillator oscillator(p);
    LoopFilter reference(p, 900.0);
    reference.set_all(start_vtune);
    LoopFilter::Trajectory path = reference.trajectory(-down_current, false);
    auto rate = [&](double t) { return oscillator.frequency(code, path.vtune(t - start), 27.0) / divide_ratio; };
    double phase = 1.0 - (first_ref - p.divider_delay_s - start) * rate(start);
    const double dt = 0.5 * ps;
    std::vector<double> edges;
    for (double t = start; t < stop; t += dt) {
        double gain = dt / 6 * (rate(t) + 4 * rate(t + dt / 2) + rate(t + dt));
        if (phase + gain >= 1.0) {
            edges.push_back(t + (1.0 - phase) / gain * dt + p.divider_delay_s);
            phase -= 1.0;
        }
        phase += gain;
    }

    // Compare every paired fb edge
    double worst = 0.0;
    std::size_t count = std::min(edges.size(), samples.size());
    for (std::size_t k = 0; k < count; ++k)
        worst = std::max(worst, std::fabs(samples[k].time + samples[k].error - edges[k]));
    check(count >= 18, "paired edges", std::to_string(count));
    check_near("largest edge difference (ps)", worst / ps, 0.0, 1e-3);
    check_near("vtune after 40 ns (V)", model.vtune(), path.vtune(stop - start), 1e-9);
    check(model.vtune() < start_vtune - 0.3 && model.vtune() > 0.3, "vtune fell inside the rows",
          std::to_string(model.vtune()) + " V");
}

// Closed-loop bandwidth of the linearised loop
void linear_bandwidth()
{
    begin_case("linear loop bandwidth");
    Parameters p = nominal_parameters();
    ClosedLoop nominal = closed_loop(p, 160e6, p.pump_gain_a);
    check_near("plan values, 160 MHz/V (MHz)", nominal.bandwidth_hz / 1e6, 4.55, 0.05 * 4.55);
    check(nominal.peaking_db > 0.5 && nominal.peaking_db < 1.5, "plan values, peaking",
          std::to_string(nominal.peaking_db) + " dB");

    // The first drawn filter, R1 of 14 kohm, which the ngspice linear loop put at 4.59 MHz and 1.05 dB
    p.filter_r1_ohm = 14e3;
    p.tune_load_f = 0.0;
    ClosedLoop drawn = closed_loop(p, 160e6, p.pump_gain_a);
    check_near("drawn filter (MHz)", drawn.bandwidth_hz / 1e6, 4.59, 0.02 * 4.59);
    check_near("drawn filter peaking (dB)", drawn.peaking_db, 1.05, 0.05);
}

// A second-order loop, whose crossover and phase margin have a closed form
void phase_margin_second_order()
{
    begin_case("phase margin of a second-order loop");
    Parameters p = nominal_parameters();
    p.filter_c2_f = 1e-21;
    p.filter_c3_f = 1e-21;
    p.tune_load_f = 0.0;

    // |G| = k sqrt(1 + (w R1 C1)^2) / (w^2 C1) with k = Ip Kvco / N, so w^2 solves a quadratic
    const double kvco = 160e6;
    const double gain = 300e-6;
    double k = gain * kvco / 32.0;
    double r1 = p.filter_r1_ohm;
    double c1 = p.filter_c1_f;
    double b = k * k * r1 * r1;
    double w2 = (b + std::sqrt(b * b + 4 * k * k / (c1 * c1))) / 2;
    double expected = std::atan(std::sqrt(w2) * r1 * c1) * 180 / pi;
    ClosedLoop loop = closed_loop(p, kvco, gain);
    check_near("phase margin (deg)", loop.phase_margin_deg, expected, 0.01);

    // Less gain crosses lower, where the zero gives less phase
    double w2_half = (b / 4 + std::sqrt(b * b / 16 + k * k / (c1 * c1))) / 2;
    double expected_half = std::atan(std::sqrt(w2_half) * r1 * c1) * 180 / pi;
    check_near("phase margin at half the gain (deg)", closed_loop(p, kvco, gain / 2).phase_margin_deg, expected_half,
               0.01);

    // The full filter's C2 and C3 take phase away
    Parameters full = nominal_parameters();
    double third = closed_loop(full, kvco, gain).phase_margin_deg;
    check(third < expected - 5 && third > 45, "C2 and C3 lower the margin", std::to_string(third) + " deg");
}

// Each trim code scales the pump gain of every band by its ratio
void trim_ratio_scales_gain()
{
    begin_case("trim ratio scales the gain");
    Parameters p = nominal_parameters();
    p.pump_trim = {1.0, 1.5, 0.6, 1.2};
    Oscillator oscillator(p);
    BandRows rows = band_rows(p, oscillator, 16e9, {0, 1, 2, 3});
    bool scaled = !rows.loops.empty();
    bool same_response = true;
    for (const BandLoop& loop : rows.loops) {
        double expected = pump_gain_at(p, loop.point.vtune) * p.pump_trim[static_cast<std::size_t>(loop.trim)];
        scaled = scaled && std::fabs(loop.pump_gain - expected) <= 1e-12 * expected;
        ClosedLoop direct = closed_loop(p, loop.point.kvco, expected);
        same_response = same_response && direct.bandwidth_hz == loop.response.bandwidth_hz &&
                        direct.peaking_db == loop.response.peaking_db;
    }
    check(scaled, "gain of every band and code", std::to_string(rows.loops.size()) + " loops");
    check(same_response, "each loop is the linear loop at the scaled gain", "");

    // More current widens the loop, less narrows it and peaks more
    check(rows.widest.trim == 1 && rows.narrowest.trim == 2, "widest at code 1, narrowest at code 2",
          "codes " + std::to_string(rows.widest.trim) + " and " + std::to_string(rows.narrowest.trim));
    check(rows.narrowest.response.peaking_db == rows.peaking_db, "largest peaking at the lowest gain",
          std::to_string(rows.peaking_db) + " dB");

    // The event model takes the ratio of the code that pll_ctrl sets, here over four cycles 100 ps late
    auto charge_rate = [&](unsigned code) {
        LoopModel model(p, 27.0);
        Controls controls;
        controls.bank = 13;
        controls.pd_n = true;
        controls.cp_en = true;
        controls.cp_trim = code;
        model.override_controls(controls);
        double edge = model.set_loop_state(1.15, 100 * ps);
        model.run_for(edge - model.time() + 8 * ns);
        return model.vtune() - 1.15;
    };
    double base = charge_rate(0);
    check_near("vtune rise at code 1 over code 0", charge_rate(1) / base, 1.5, 0.02);
    check_near("vtune rise at code 2 over code 0", charge_rate(2) / base, 0.6, 0.02);
}

// Every worst is picked whichever way round the unequal values come
void worst_in_both_orders()
{
    begin_case("worst picked in both orders");
    Parameters p = nominal_parameters();
    Oscillator oscillator(p);
    for (int order = 0; order < 2; ++order) {
        p.pump_trim = order == 0 ? std::array<double, 4>{1.0, 1.3, 0.8, 1.0} : std::array<double, 4>{1.0, 0.8, 1.3, 1.0};
        int wide = order == 0 ? 1 : 2;
        int narrow = order == 0 ? 2 : 1;
        BandRows rows = band_rows(p, oscillator, 16e9, {0, 1, 2, 3});
        double largest = 0.0;
        double smallest = 1e99;
        double peak = 0.0;
        for (const BandLoop& loop : rows.loops) {
            largest = std::max(largest, loop.response.bandwidth_hz);
            smallest = std::min(smallest, loop.response.bandwidth_hz);
            peak = std::max(peak, loop.response.peaking_db);
        }
        std::string name = order == 0 ? "codes 1 high, 2 low" : "codes 1 low, 2 high";
        check(rows.widest.trim == wide && rows.widest.response.bandwidth_hz == largest, name + ", widest",
              "code " + std::to_string(rows.widest.trim));
        check(rows.narrowest.trim == narrow && rows.narrowest.response.bandwidth_hz == smallest, name + ", narrowest",
              "code " + std::to_string(rows.narrowest.trim));
        check(rows.peaking_db == peak, name + ", peaking", std::to_string(rows.peaking_db) + " dB");
    }

    // Over the bands, with the gain rising or falling with vtune
    p.pump_trim = {1.0, 1.0, 1.0, 1.0};
    for (int order = 0; order < 2; ++order) {
        p.pump_gain = order == 0 ? std::vector<GainPoint>{{0.5, 200e-6}, {1.8, 400e-6}}
                                 : std::vector<GainPoint>{{0.5, 400e-6}, {1.8, 200e-6}};
        BandRows rows = band_rows(p, oscillator, 16e9, {0});
        double low = 1e99;
        double high = 0.0;
        for (const BandLoop& loop : rows.loops) {
            low = std::min(low, loop.point.vtune);
            high = std::max(high, loop.point.vtune);
        }
        std::string name = order == 0 ? "gain rising with vtune" : "gain falling with vtune";
        double widest_at = order == 0 ? high : low;
        double narrowest_at = order == 0 ? low : high;
        check(rows.widest.point.vtune == widest_at && rows.narrowest.point.vtune == narrowest_at, name,
              "widest at " + std::to_string(rows.widest.point.vtune) + " V, narrowest at " +
                  std::to_string(rows.narrowest.point.vtune) + " V");
    }
}

// Phase error of every comparison after a start lag, in the band that holds 16 GHz nearest the middle
std::vector<PhaseSample> step_response(const Parameters& p, double lag, double seconds)
{
    Oscillator oscillator(p);
    std::vector<LoopPoint> points = loop_points(oscillator, 16e9, 27.0, 0.555, 1.745);
    if (points.empty())
        throw ModelError("no band holds 16 GHz in the middle of the tuning range");
    LoopModel model(p, 27.0);
    Controls controls;
    controls.bank = static_cast<unsigned>(points[0].code);
    controls.pd_n = true;
    controls.cp_en = true;
    model.override_controls(controls);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    model.set_loop_state(points[0].vtune, lag);
    model.run_for(seconds);
    return samples;
}

// The event model settles at pump_offset_s whatever the pump mismatch
void static_offset(double up_gain, double down_gain, double offset)
{
    char name[120];
    std::snprintf(name, sizeof name, "static phase error, up x%.2f, down x%.2f, pump_offset_s %g ps", up_gain,
                  down_gain, offset / ps);
    begin_case(name);
    Parameters p = nominal_parameters();
    for (PumpPoint& row : p.pump_current) {
        row.up *= up_gain;
        row.down *= down_gain;
    }
    p.pump_offset_s = offset;
    std::vector<PhaseSample> samples = step_response(p, 100 * ps, 4e-6);
    check_near("settled phase error (ps)", samples.back().error / ps, offset / ps, 0.1);
    double drift = samples.back().error - samples[samples.size() - 200].error;
    check_near("drift over the last 200 cycles (ps)", drift / ps, 0.0, 0.01);
}

// A charge curve that is a straight line through zero gives the gain form's step
// At the static current the two forms deliver the same charge at the same moments, so they agree to
// rounding. At a higher gain the curve form delivers the excess during the overlap, up to 200 ps later in
// the cycle, which moves the oscillator by about 0.1 ps a cycle early in the step.
void straight_charge_curve(double gain, double span, double tolerance)
{
    char name[120];
    std::snprintf(name, sizeof name, "charge curve, straight line of %g uA over %g ps either side", gain * 1e6,
                  span / ps);
    begin_case(name);
    Parameters gain_form = nominal_parameters();
    gain_form.pump_gain_a = gain;
    Parameters curve_form = gain_form;
    for (int k = -4; k <= 4; ++k)
        curve_form.pump_charge.push_back({k * span / 4, gain * k * span / 4});

    std::vector<PhaseSample> expected = step_response(gain_form, 200 * ps, 1e-6);
    std::vector<PhaseSample> measured = step_response(curve_form, 200 * ps, 1e-6);
    check(measured.size() == expected.size() && measured.size() >= 490, "comparisons",
          std::to_string(measured.size()) + " against " + std::to_string(expected.size()));
    double worst = 0.0;
    for (std::size_t k = 0; k < measured.size() && k < expected.size(); ++k)
        worst = std::max(worst, std::fabs(measured[k].error - expected[k].error));
    check_near("largest difference in phase error (ps)", worst / ps, 0.0, tolerance / ps);
}

// The curve interpolates its rows and goes on at the static currents beyond them
void charge_curve_ends()
{
    begin_case("charge curve rows and ends");
    const double fc = 1e-15;
    ChargeCurve curve({{-100 * ps, -50 * fc}, {0.0, 2 * fc}, {100 * ps, 40 * fc}});
    check_near("at a row (fC)", curve.net_charge(0.0, 300e-6, 280e-6) / fc, 2.0, 1e-9);
    check_near("50 ps beyond the last row, at 300 uA up (fC)", curve.net_charge(150 * ps, 300e-6, 280e-6) / fc,
               55.0, 1e-9);
    check_near("60 ps before the first row, at 280 uA down (fC)", curve.net_charge(-160 * ps, 300e-6, 280e-6) / fc,
               -66.8, 1e-9);
    double between = curve.net_charge(50 * ps, 300e-6, 280e-6) / fc;
    check(between > 2.0 && between < 40.0, "between two rows, inside their charges", std::to_string(between) + " fC");
}

int run_program(const std::string& arguments, std::string& output);
void expect_refusal(const std::string& file, const std::string& words);

// Curves at several voltages blend straight between their voltages and stay level beyond them
void charge_curves_over_voltage()
{
    begin_case("charge curves over voltage");
    const double fc = 1e-15;
    std::vector<ChargePoint> rows;
    for (double e : {-50 * ps, 0.0, 50 * ps}) {
        rows.push_back({e, 200e-6 * e + 1 * fc, 0.5});
        rows.push_back({e, 400e-6 * e - 3 * fc, 1.5});
    }
    ChargeCurves curves(rows, 1.15);
    check_near("at 0.5 V, 25 ps (fC)", curves.net_charge(25 * ps, 0.5, 300e-6, 300e-6) / fc, 6.0, 1e-6);
    check_near("at 1.0 V, 25 ps, halfway (fC)", curves.net_charge(25 * ps, 1.0, 300e-6, 300e-6) / fc, 6.5, 1e-6);
    check_near("at 1.25 V, -25 ps (fC)", curves.net_charge(-25 * ps, 1.25, 300e-6, 300e-6) / fc, -10.75, 1e-6);
    check_near("at 0.2 V, level with 0.5 V (fC)", curves.net_charge(25 * ps, 0.2, 300e-6, 300e-6) / fc, 6.0, 1e-6);
    check_near("at 2.0 V, level with 1.5 V (fC)", curves.net_charge(25 * ps, 2.0, 300e-6, 300e-6) / fc, 7.0, 1e-6);

    // Beyond its rows each curve goes on at the static current before the two are blended
    check_near("at 1.0 V, 150 ps, beyond the rows at 250 uA (fC)",
               curves.net_charge(150 * ps, 1.0, 250e-6, 300e-6) / fc, 0.5 * 11.0 + 0.5 * 17.0 + 25.0, 1e-6);

    // One voltage, or rows without one, give the single curve at every voltage
    std::vector<ChargePoint> plain = {{-50 * ps, -9 * fc}, {0.0, 1 * fc}, {50 * ps, 11 * fc}};
    ChargeCurves single(plain, 1.15);
    check_near("rows without a voltage, at 0.3 V (fC)", single.net_charge(25 * ps, 0.3, 300e-6, 300e-6) / fc,
               ChargeCurve(plain).net_charge(25 * ps, 300e-6, 300e-6) / fc, 1e-9);
}

// The gain rows give the linear loop its gain at each voltage
void gain_over_voltage()
{
    begin_case("pump gain over voltage");
    Parameters p = nominal_parameters();
    check_near("no rows: pump_gain_a (uA)", pump_gain_at(p, 0.6) * 1e6, 300.0, 1e-9);
    p.pump_gain = {{1.745, 230e-6}, {0.555, 250e-6}, {1.15, 300e-6}};
    check_near("at 0.8525 V, halfway up (uA)", pump_gain_at(p, 0.8525) * 1e6, 275.0, 1e-6);
    check_near("at 1.5070 V, 40% of the way down (uA)", pump_gain_at(p, 1.507) * 1e6, 258.0, 1e-6);
    check_near("at 0.3 V, level (uA)", pump_gain_at(p, 0.3) * 1e6, 250.0, 1e-9);
    check_near("at 2.0 V, level (uA)", pump_gain_at(p, 2.0) * 1e6, 230.0, 1e-9);

    // The bandwidth follows the gain, so 0.78 times the gain narrows the loop
    ClosedLoop full = closed_loop(p, 160e6, 300e-6);
    ClosedLoop low = closed_loop(p, 160e6, 0.78 * 300e-6);
    check(low.bandwidth_hz < 0.9 * full.bandwidth_hz && low.peaking_db > full.peaking_db,
          "0.78 times the gain: narrower, more peaking",
          std::to_string(low.bandwidth_hz / 1e6) + " against " + std::to_string(full.bandwidth_hz / 1e6) + " MHz");
}

// A file with its curve at one voltage reads and runs as before, and the same curve at three voltages
// gives the same step to the last bit
void one_voltage_file()
{
    begin_case("charge curve at one voltage");
    Parameters old_form = read_parameters(cases + "model_params_one_voltage.txt");
    check(old_form.pump_charge.size() == 5 && std::isnan(old_form.pump_charge[0].volts) && old_form.pump_gain.empty(),
          "rows without a voltage", std::to_string(old_form.pump_charge.size()) + " rows");
    check_near("gain of the linear loop is pump_gain_a (uA)", pump_gain_at(old_form, 0.555) * 1e6, 300.0, 1e-9);

    Parameters new_form = old_form;
    new_form.pump_charge.clear();
    for (double volts : {0.555, 1.15, 1.745})
        for (const ChargePoint& row : old_form.pump_charge)
            new_form.pump_charge.push_back({row.phase, row.net_charge, volts});
    std::vector<PhaseSample> a = step_response(old_form, 150 * ps, 0.5e-6);
    std::vector<PhaseSample> b = step_response(new_form, 150 * ps, 0.5e-6);
    bool same = a.size() == b.size() && a.size() > 200;
    for (std::size_t k = 0; same && k < a.size(); ++k)
        same = a[k].error == b[k].error && a[k].time == b[k].time;
    check(same, "same step from one curve and from three equal ones", std::to_string(a.size()) + " comparisons");

    // A steeper curve at the next voltage up changes the step, whose band sits at 0.925 V
    for (ChargePoint& row : new_form.pump_charge)
        if (row.volts == 1.15)
            row.net_charge *= 1.5;
    std::vector<PhaseSample> c = step_response(new_form, 150 * ps, 0.5e-6);
    double worst = 0.0;
    for (std::size_t k = 0; k < a.size() && k < c.size(); ++k)
        worst = std::max(worst, std::fabs(a[k].error - c[k].error));
    check(worst > 1 * ps, "a steeper curve at 1.15 V moves the step", std::to_string(worst / ps) + " ps");

    // The program runs on the file as it did
    std::string output;
    int status = run_program(cases + "model_params_one_voltage.txt step --code 13 --vtune 1.15 --lag-ps 50 "
                             "--stop-ns 40 --out /dev/null", output);
    check(status == 0 && output == "comparisons = 21\n", "pllmodel step on the file", output);

    // The parameters command writes the voltage and the gain rows, and reads them back
    new_form.pump_gain = {{0.555, 250e-6}, {1.15, 300e-6}};
    std::ostringstream text;
    write_parameters(text, new_form);
    check(text.str().find("pump_charge 1.745 ") != std::string::npos &&
              text.str().find("pump_gain 0.555 0.00025") != std::string::npos,
          "written with voltages and gains", "");
}

// Three temperatures give a quadratic in temperature, straight lines in vtune stay straight
void oscillator_interpolation()
{
    begin_case("oscillator interpolation");
    Parameters p = nominal_parameters();
    p.vco.clear();
    auto law = [](double t, double v) { return 16e9 + 150e6 * (v - 1.15) - 1e6 * t + 2e3 * t * t; };
    for (double t : {-40.0, 27.0, 125.0})
        for (double v : {0.3, 0.9, 1.4, 2.0})
            p.vco.push_back({t, 5, v, law(t, v)});
    Oscillator oscillator(p);
    check_near("f at 80 C, 1.05 V (Hz)", oscillator.frequency(5, 1.05, 80.0), law(80.0, 1.05), 1e-3);
    check_near("Kvco at 0 C (MHz/V)", oscillator.slope(5, 1.7, 0.0) / 1e6, 150.0, 1e-9);
    bool refused = false;
    try {
        oscillator.frequency(6, 1.0, 27.0);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "a code without rows", refused ? "refused" : "accepted");
}

// Two temperatures give a straight line in temperature, also beyond them
void oscillator_two_temperatures()
{
    begin_case("oscillator at two temperatures");
    Parameters p = nominal_parameters();
    p.vco.clear();
    auto law = [](double t, double v) { return 16e9 + 150e6 * (v - 1.15) - 0.8e6 * t; };
    for (double t : {-40.0, 125.0})
        for (double v : {0.3, 0.9, 1.4, 2.0})
            p.vco.push_back({t, 5, v, law(t, v)});
    Oscillator oscillator(p);
    check_near("f at 27 C, 1.15 V (Hz)", oscillator.frequency(5, 1.15, 27.0), law(27.0, 1.15), 1e-3);
    check_near("f at 80 C, 1.05 V (Hz)", oscillator.frequency(5, 1.05, 80.0), law(80.0, 1.05), 1e-3);
    check_near("f at 140 C, 1.4 V (Hz)", oscillator.frequency(5, 1.4, 140.0), law(140.0, 1.4), 1e-3);
    check_near("Kvco at 0 C (MHz/V)", oscillator.slope(5, 1.7, 0.0) / 1e6, 150.0, 1e-9);

    // Four temperatures are refused
    p.vco.push_back({27.0, 5, 1.15, law(27.0, 1.15)});
    p.vco.push_back({27.0, 5, 2.0, law(27.0, 2.0)});
    p.vco.push_back({60.0, 5, 1.15, law(60.0, 1.15)});
    p.vco.push_back({60.0, 5, 2.0, law(60.0, 2.0)});
    bool refused = false;
    try {
        Oscillator four(p);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "rows at four temperatures", refused ? "refused" : "accepted");
}

// Rows at one temperature hold there and are refused at any other
void oscillator_one_temperature()
{
    begin_case("oscillator at one temperature");
    Parameters p = nominal_parameters();
    p.vco.clear();
    auto law = [](double v) { return 16e9 + 150e6 * (v - 1.15); };
    for (double v : {0.3, 0.9, 1.4, 2.0})
        p.vco.push_back({125.0, 5, v, law(v)});
    Oscillator oscillator(p);
    check_near("f at 125 C, 1.05 V (Hz)", oscillator.frequency(5, 1.05, 125.0), law(1.05), 1e-3);
    check_near("Kvco at 125 C (MHz/V)", oscillator.slope(5, 1.7, 125.0) / 1e6, 150.0, 1e-9);
    bool refused = false;
    try {
        oscillator.frequency(5, 1.05, -40.0);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "the same rows at -40 C", refused ? "refused" : "accepted");
}

// Without the window the flags stay low, which a manual band ignores, so the step is the same
std::vector<PhaseSample> manual_step(const Parameters& p, bool& high_flag)
{
    LoopModel model(p, p.temperature_c);
    model.write_register(0x2, 13);
    model.write_register(0x0, 0x01 | 0x08);
    for (int i = 0; i < 2000 && !model.controls().cp_en; ++i)
        model.run_clk125(1);
    std::vector<PhaseSample> samples;
    model.log_phase(&samples);
    model.set_loop_state(1.7, 50 * ps);
    high_flag = false;
    for (int k = 0; k < 100; ++k) {
        model.run_for(2e-9);
        high_flag = high_flag || model.vt_hi();
    }
    return samples;
}

void file_without_window()
{
    begin_case("parameter file without the window");
    Parameters with = read_parameters(cases + "model_params_one_voltage.txt");
    Parameters without = read_parameters(cases + "model_params_no_window.txt");
    check(with.window_given && !without.window_given, "window items read as given and as absent", "");
    expect_refusal(cases + "model_params_window_partial.txt",
                   "window_low_v, window_high_v and window_hysteresis_v go together");

    bool high_with = false;
    bool high_without = true;
    std::vector<PhaseSample> a = manual_step(with, high_with);
    std::vector<PhaseSample> b = manual_step(without, high_without);
    check(high_with && !high_without, "vt_hi from 1.7 V with the window and without it",
          std::string(high_with ? "high" : "low") + " and " + (high_without ? "high" : "low"));
    bool same = a.size() == b.size() && a.size() > 90;
    for (std::size_t k = 0; same && k < a.size(); ++k)
        same = a[k].error == b[k].error && a[k].time == b[k].time;
    check(same, "the same step in a manual band", std::to_string(a.size()) + " comparisons");

    // Outside a manual band the loop is refused
    bool refused = false;
    try {
        LoopModel model(without, without.temperature_c);
        model.write_register(0x0, 0x01 | 0x04);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "tracking without the window", refused ? "refused" : "accepted");

    std::string output;
    int status = run_program(cases + "model_params_no_window.txt rows", output);
    check(status == 1 && output.empty(), "pllmodel rows without the window", "exit " + std::to_string(status));
    status = run_program(cases + "model_params_no_window.txt step --code 13 --vtune 1.15 --lag-ps 50 "
                         "--stop-ns 40 --out /dev/null", output);
    check(status == 0 && output == "comparisons = 21\n", "pllmodel step without the window", output);
    std::ostringstream text;
    write_parameters(text, without);
    check(text.str().find("window_") == std::string::npos, "written without the window", "");
}

// Bad parameter files are refused with the reason
void expect_refusal(const std::string& file, const std::string& words)
{
    try {
        read_parameters(file);
        check(false, file, "read without an error");
    } catch (const ModelError& error) {
        std::string message = error.what();
        check(message.find(words) != std::string::npos, file, message);
    }
}

int run_program(const std::string& arguments, std::string& output)
{
    std::string command = pllmodel_path + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return -1;
    char buffer[256];
    output.clear();
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void parameter_files()
{
    begin_case("parameter files");
    Parameters small = read_parameters(cases + "model_params_small.txt");
    check(small.vco.size() == 4 && small.corner == "small", "small file", std::to_string(small.vco.size()) + " vco rows");
    expect_refusal(cases + "model_params_unknown_key.txt", "unknown key 'pump_gain_amps'");
    expect_refusal(cases + "model_params_missing_key.txt", "missing key 'pfd_blind_s'");
    expect_refusal(cases + "model_params_bad_number.txt", "'21p' is not a number for filter_c1_f");
    expect_refusal(cases + "model_params_absent.txt", "cannot open");
    expect_refusal(cases + "model_params_charge_unsorted.txt", "pump_charge rows must rise in phase");
    expect_refusal(cases + "model_params_charge_falling.txt", "pump_charge must rise with phase");
    expect_refusal(cases + "model_params_charge_no_null.txt", "do not span the null");
    expect_refusal(cases + "model_params_charge_short_row.txt", "pump_charge takes 2 or 3 values, not 1");
    expect_refusal(cases + "model_params_sense_alone.txt", "pump_sense_r_ohm and pump_sense_c_f go together");
    expect_refusal(cases + "model_params_charge_mixed.txt", "must all give their voltage or none of them");
    expect_refusal(cases + "model_params_charge_split.txt", "pump_charge rows at 0.555 V must follow each other");
    expect_refusal(cases + "model_params_charge_voltage_no_null.txt", "at 1.745000 V do not span the null");
    expect_refusal(cases + "model_params_trim_missing.txt", "missing pump_trim row for code 2");
    expect_refusal(cases + "model_params_trim_garbled.txt", "'1.2x' is not a number for pump_trim");
    expect_refusal(cases + "model_params_trim_code_zero.txt", "pump_trim ratio of code 0 must be 1");
    check(small.pump_trim[3] == 1.2, "small file, trim code 3", std::to_string(small.pump_trim[3]));
    Parameters three = read_parameters(cases + "model_params_three_voltages.txt");
    check(three.pump_charge.size() == 12 && three.pump_gain.size() == 3, "file with three voltages",
          std::to_string(three.pump_charge.size()) + " charge rows, " + std::to_string(three.pump_gain.size()) +
              " gain rows");

    // The program stops with no figures
    std::string output;
    int status = run_program(cases + "model_params_bad_number.txt rows", output);
    check(status == 1 && output.empty(), "pllmodel on a garbled file",
          "exit " + std::to_string(status) + ", " + std::to_string(output.size()) + " bytes of figures");
    for (const char* name : {"model_params_trim_missing.txt", "model_params_trim_garbled.txt"}) {
        status = run_program(cases + name + " rows", output);
        check(status == 1 && output.empty(), std::string("pllmodel on ") + name,
              "exit " + std::to_string(status) + ", " + std::to_string(output.size()) + " bytes of figures");
    }
    status = run_program(cases + "model_params_absent.txt step --code 3 --vtune 1 --lag-ps 1 --stop-ns 9 --out /dev/null",
                         output);
    check(status == 1 && output.empty(), "pllmodel on a missing file", "exit " + std::to_string(status));
}


// The step command writes a phase table from the first reference edge, which pllmeas measures
void step_table()
{
    begin_case("step, phase table from the first reference edge");
    const char* temporary = std::getenv("TMPDIR");
    std::string path = std::string(temporary && *temporary ? temporary : "/tmp") + "/model_test.XXXXXX";
    int descriptor = mkstemp(path.data());
    if (descriptor < 0) {
        check(false, "temporary file", path);
        return;
    }
    close(descriptor);

    std::string output;
    int status = run_program("--nominal step --code 16 --vtune 1.15 --lag-ps 50 --stop-ns 100 --out " + path, output);
    check(status == 0, "pllmodel step exits 0", "exit " + std::to_string(status));

    // Read the header and the rows
    std::ifstream file(path);
    std::string header, line, first;
    std::getline(file, header);
    int rows = 0;
    while (std::getline(file, line))
        if (rows++ == 0)
            first = line;
    std::remove(path.c_str());
    check(header == "time_ns phase_error_ps", "header", header);
    check(first == "0.0000 50.0000", "first row at the first reference edge with the start lag", first);
    check(rows == 50, "one row for each 2 ns reference cycle of 100 ns", std::to_string(rows) + " rows");
    check(output == "comparisons = " + std::to_string(rows) + "\n", "count printed", output);
}

// A step above the band's own lock starts where the band gives 16.0 GHz, plus the height
void step_above_lock()
{
    begin_case("step, start above the band's own 16.0 GHz point");
    std::string output;
    int status = run_program("--nominal step --code 14 --above-lock 0.04 --lag-ps 50 --stop-ns 20 --out /dev/null", output);
    double lock = 0.0;
    bool read = std::sscanf(output.c_str(), "lock_vtune_v = %lf", &lock) == 1;
    check(status == 0 && read, "pllmodel step --above-lock prints the lock vtune", output);

    Parameters p = nominal_parameters();
    Oscillator oscillator(p);
    check_near("band 14 at the printed vtune (MHz)", oscillator.frequency(14, lock, p.temperature_c) / 1e6, 16000.0,
               1e-3);

    std::string given;
    char vtune[32];
    std::snprintf(vtune, sizeof vtune, "%.12f", lock + 0.04);
    status = run_program(std::string("--nominal step --code 14 --vtune ") + vtune + " --lag-ps 50 --stop-ns 20 --out /dev/null",
                         given);
    check(status == 0 && output.substr(output.find('\n') + 1) == given, "the same step from the same vtune given directly",
          output + " against " + given);

    status = run_program("--nominal step --code 14 --vtune 1.1 --above-lock 0.04 --lag-ps 50 --stop-ns 20 --out /dev/null",
                         output);
    check(status == 2 && output.empty(), "both starts refused", "exit " + std::to_string(status));
    status = run_program("--nominal step --code 14 --lag-ps 50 --stop-ns 20 --out /dev/null", output);
    check(status == 2 && output.empty(), "no start refused", "exit " + std::to_string(status));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        pllmodel_path = argv[1];

    try {
        filter_second_order();
        filter_third_order();
        filter_sense_branch();
        open_loop_period();
        falling_vtune_edges();
        linear_bandwidth();
        phase_margin_second_order();
        trim_ratio_scales_gain();
        worst_in_both_orders();
        static_offset(1.08, 1.0, 12 * ps);
        static_offset(1.0, 1.05, -30 * ps);
        static_offset(1.0, 1.0, 250 * ps);
        straight_charge_curve(300e-6, 300 * ps, 1e-4 * ps);
        straight_charge_curve(450e-6, 1000 * ps, 0.5 * ps);
        charge_curve_ends();
        charge_curves_over_voltage();
        gain_over_voltage();
        one_voltage_file();
        oscillator_interpolation();
        oscillator_two_temperatures();
        oscillator_one_temperature();
        parameter_files();
        file_without_window();
        step_table();
        step_above_lock();
    } catch (const std::exception& error) {
        check(false, "unexpected error", error.what());
    }

    std::printf("model tests: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
