// pllmeas command line
#include "pllmeas.h"

#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <set>

using namespace pllmeas;

namespace {

const char* const usage_text =
    "usage:\n"
    "  pllmeas lock FILE --ref NAME --fb NAME --threshold V --start NS [--vtune NAME]\n"
    "               [--supply NAME:VOLTS ...] [--tail NS]\n"
    "  pllmeas step FILE --ref NAME --fb NAME --threshold V --at NS [--vtune NAME] [--tail NS]\n"
    "  pllmeas inlock FILE --ref NAME --fb NAME --threshold V --start NS --tank NAME\n"
    "                 --tank-minus NAME [--vtune NAME] [--supply NAME:VOLTS ...]\n"
    "  pllmeas correction LAGGING LEADING --ref NAME --fb NAME --threshold V --start NS\n"
    "                     --node NAME\n"
    "  pllmeas cycles FILE --ref NAME --fb NAME --threshold V --start NS --tank NAME\n"
    "                 --tank-minus NAME --divider NAME --divider-minus NAME [--up NAME]\n"
    "                 [--dn NAME] [--node NAME]\n"
    "  pllmeas phase FILE --ref NAME --fb NAME --threshold V --start NS\n"
    "  pllmeas response TABLE [--tail NS]\n"
    "  pllmeas compare TRANSISTOR MODEL [--tail NS]\n"
    "  pllmeas edge FILE --signal NAME --threshold V --after NS [--falling]\n"
    "  pllmeas freq FILE --signal NAME [--minus NAME] --from NS --to NS [--threshold V]\n"
    "\n"
    "FILE, LAGGING and LEADING are ngspice wrdata output written with wr_singlescale\n"
    "and wr_vecnames. TABLE, TRANSISTOR and MODEL are phase tables as phase writes\n"
    "them, with the header time_ns phase_error_ps.\n"
    "A NAME is a vector of the header. A bare node name also finds v(NAME), and a\n"
    "bare supply name finds i(NAME) or NAME#branch. --tail defaults to 100 ns and\n"
    "--threshold of freq to 0 V.\n";

class UsageError : public MeasError {
public:
    using MeasError::MeasError;
};

enum class Kind { value, list, flag };

struct Arguments {
    std::string command;
    std::vector<std::string> files;
    std::map<std::string, std::vector<std::string>> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        if (!has(name))
            throw UsageError(command + " needs --" + name);
        return values.at(name).front();
    }

    std::optional<std::string> optional_text(const std::string& name) const
    {
        if (!has(name))
            return std::nullopt;
        return values.at(name).front();
    }

    double number(const std::string& name) const { return parse(name, text(name)); }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    static double parse(const std::string& name, const std::string& word)
    {
        double value = 0.0;
        const char* begin = word.data();
        const char* end = begin + word.size();
        if (begin != end && *begin == '+')
            ++begin;
        auto [next, error] = std::from_chars(begin, end, value);
        if (begin == end || error != std::errc() || next != end || !std::isfinite(value))
            throw UsageError("--" + name + " needs a number, not '" + word + "'");
        return value;
    }
};

Arguments parse_arguments(int argc, char** argv, const std::map<std::string, Kind>& options,
                          std::size_t file_count = 1)
{
    Arguments arguments;
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (arguments.files.size() == file_count)
                throw UsageError(arguments.command + " takes " + std::to_string(file_count) +
                                 (file_count == 1 ? " FILE" : " files") + ", '" + word + "' is one too many");
            arguments.files.push_back(word);
            continue;
        }

        std::string name = word.substr(2);
        auto option = options.find(name);
        if (option == options.end())
            throw UsageError("unknown option " + word + " for " + arguments.command);
        if (option->second == Kind::flag) {
            arguments.flags.insert(name);
            continue;
        }

        // Take the next word as the value, even if it starts with a minus sign
        if (i + 1 >= argc)
            throw UsageError(word + " needs a value");
        auto& slot = arguments.values[name];
        if (option->second == Kind::value && !slot.empty())
            throw UsageError(word + " is given twice");
        slot.push_back(argv[++i]);
    }

    if (arguments.files.size() < file_count)
        throw UsageError(arguments.command + (file_count == 1 ? " needs a FILE" : " needs two files"));
    return arguments;
}

// Read the clock options that the closed-loop subcommands share
void read_clocks(const Arguments& arguments, ClockSetup& setup)
{
    setup.ref = arguments.text("ref");
    setup.fb = arguments.text("fb");
    setup.threshold = arguments.number("threshold");
    setup.start = arguments.number("start") * 1e-9;
}

// Split NAME:VOLTS at the last colon
Supply parse_supply(const std::string& word)
{
    auto colon = word.rfind(':');
    if (colon == std::string::npos || colon == 0)
        throw UsageError("--supply needs NAME:VOLTS, not '" + word + "'");
    return {word.substr(0, colon), Arguments::parse("supply", word.substr(colon + 1))};
}

void print(const char* name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name, decimals, value);
}

int run_lock(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"start", Kind::value}, {"vtune", Kind::value}, {"supply", Kind::list},
                                      {"tail", Kind::value}});
    LockSetup setup;
    read_clocks(arguments, setup);
    setup.tail = arguments.number("tail", 100.0) * 1e-9;
    setup.vtune = arguments.optional_text("vtune");
    if (arguments.has("supply"))
        for (const auto& word : arguments.values.at("supply"))
            setup.supplies.push_back(parse_supply(word));
    if (setup.tail <= 0.0)
        throw UsageError("--tail must be positive");

    // Read only the vectors in use
    std::vector<ColumnRequest> requests{{setup.ref, Quantity::voltage}, {setup.fb, Quantity::voltage}};
    if (setup.vtune)
        requests.push_back({*setup.vtune, Quantity::voltage});
    for (const auto& supply : setup.supplies)
        requests.push_back({supply.current, Quantity::current});
    Table table = read_table(arguments.files.front(), requests);

    LockFigures figures = measure_lock(table, setup);
    print("settle_ns", figures.settle * 1e9, 3);
    print("peak_phase_ps", figures.peak_phase * 1e12, 3);
    print("peak_time_ns", figures.peak_time * 1e9, 3);
    print("phase_error_ps", figures.phase_error * 1e12, 3);
    print("freq_ghz", figures.frequency * 1e-9, 6);
    if (figures.vtune)
        print("vtune_v", *figures.vtune, 5);
    if (figures.power)
        print("power_mw", *figures.power * 1e3, 4);
    return 0;
}

int run_step(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"at", Kind::value}, {"vtune", Kind::value}, {"tail", Kind::value}});
    StepSetup setup;
    setup.ref = arguments.text("ref");
    setup.fb = arguments.text("fb");
    setup.threshold = arguments.number("threshold");
    setup.at = arguments.number("at") * 1e-9;
    setup.tail = arguments.number("tail", 100.0) * 1e-9;
    setup.vtune = arguments.optional_text("vtune");
    if (setup.tail <= 0.0)
        throw UsageError("--tail must be positive");

    std::vector<ColumnRequest> requests{{setup.ref, Quantity::voltage}, {setup.fb, Quantity::voltage}};
    if (setup.vtune)
        requests.push_back({*setup.vtune, Quantity::voltage});
    Table table = read_table(arguments.files.front(), requests);

    StepFigures figures = measure_step(table, setup);
    print("peak_phase_ps", figures.peak_phase * 1e12, 3);
    print("peak_time_ns", figures.peak_time * 1e9, 3);
    if (figures.vtune_excursion)
        print("vtune_excursion_v", *figures.vtune_excursion, 5);
    print("resettle_ns", figures.resettle * 1e9, 3);
    return 0;
}

int run_inlock(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"start", Kind::value}, {"tank", Kind::value}, {"tank-minus", Kind::value},
                                      {"vtune", Kind::value}, {"supply", Kind::list}});
    InlockSetup setup;
    read_clocks(arguments, setup);
    setup.tank = arguments.text("tank");
    setup.tank_minus = arguments.text("tank-minus");
    setup.vtune = arguments.optional_text("vtune");
    if (arguments.has("supply"))
        for (const auto& word : arguments.values.at("supply"))
            setup.supplies.push_back(parse_supply(word));

    std::vector<ColumnRequest> requests{{setup.ref, Quantity::voltage},
                                        {setup.fb, Quantity::voltage},
                                        {setup.tank, Quantity::voltage},
                                        {setup.tank_minus, Quantity::voltage}};
    if (setup.vtune)
        requests.push_back({*setup.vtune, Quantity::voltage});
    for (const auto& supply : setup.supplies)
        requests.push_back({supply.current, Quantity::current});
    Table table = read_table(arguments.files.front(), requests);

    InlockFigures figures = measure_inlock(table, setup);
    print("count", figures.count, 3);
    print("initial_phase_ps", figures.initial_phase * 1e12, 3);
    print("final_phase_ps", figures.final_phase * 1e12, 3);
    if (figures.vtune_change)
        print("vtune_change_v", *figures.vtune_change, 6);
    if (figures.correction_sign)
        std::printf("correction_sign = %+d\n", *figures.correction_sign);
    if (figures.power)
        print("power_mw", *figures.power * 1e3, 4);
    return 0;
}

int run_correction(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"start", Kind::value}, {"node", Kind::value}},
                                     2);
    CorrectionSetup setup;
    read_clocks(arguments, setup);
    setup.node = arguments.text("node");

    std::vector<ColumnRequest> requests{{setup.ref, Quantity::voltage},
                                        {setup.fb, Quantity::voltage},
                                        {setup.node, Quantity::voltage}};
    Table lagging = read_table(arguments.files[0], requests);
    Table leading = read_table(arguments.files[1], requests);

    CorrectionFigures figures = measure_correction(lagging, leading, setup);
    print("lagging_phase_ps", figures.lagging.initial_phase * 1e12, 3);
    print("leading_phase_ps", figures.leading.initial_phase * 1e12, 3);
    print("lagging_rise_v", figures.lagging.rise, 6);
    print("leading_rise_v", figures.leading.rise, 6);
    print("correction_v", figures.difference, 6);
    std::printf("correction_sign = %+d\n", figures.correction_sign);
    return 0;
}

int run_cycles(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"start", Kind::value}, {"tank", Kind::value}, {"tank-minus", Kind::value},
                                      {"divider", Kind::value}, {"divider-minus", Kind::value},
                                      {"up", Kind::value}, {"dn", Kind::value}, {"node", Kind::value}});
    CycleSetup setup;
    read_clocks(arguments, setup);
    setup.tank = arguments.text("tank");
    setup.tank_minus = arguments.text("tank-minus");
    setup.divider = arguments.text("divider");
    setup.divider_minus = arguments.text("divider-minus");
    setup.up = arguments.optional_text("up");
    setup.dn = arguments.optional_text("dn");
    setup.node = arguments.optional_text("node");
    if (setup.threshold <= 0.0)
        throw UsageError("--threshold must be positive, it is half the logic level");

    std::vector<ColumnRequest> requests{{setup.ref, Quantity::voltage},     {setup.fb, Quantity::voltage},
                                        {setup.tank, Quantity::voltage},    {setup.tank_minus, Quantity::voltage},
                                        {setup.divider, Quantity::voltage}, {setup.divider_minus, Quantity::voltage}};
    for (const auto& name : {setup.up, setup.dn, setup.node})
        if (name)
            requests.push_back({*name, Quantity::voltage});
    Table table = read_table(arguments.files.front(), requests);

    // Print one row a cycle, with a dash for a column not asked for
    auto optional = [](const std::optional<double>& value, double scale, int decimals) {
        char text[32];
        if (value)
            std::snprintf(text, sizeof text, "%.*f", decimals, *value * scale);
        else
            std::snprintf(text, sizeof text, "-");
        return std::string(text);
    };
    std::printf("%5s %10s %9s %10s %9s %8s %8s %10s\n", "cycle", "ref_ns", "phase_ps", "tank_ghz", "delay_ps",
                "up_ps", "dn_ps", "node_v");
    for (const auto& cycle : measure_cycles(table, setup))
        std::printf("%5d %10.4f %9.3f %10.5f %9.3f %8s %8s %10s\n", cycle.number, cycle.ref_edge * 1e9,
                    cycle.phase_error * 1e12, cycle.tank_frequency * 1e-9, cycle.converter_delay * 1e12,
                    optional(cycle.up_width, 1e12, 2).c_str(), optional(cycle.dn_width, 1e12, 2).c_str(),
                    optional(cycle.node, 1.0, 6).c_str());
    return 0;
}

int run_phase(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"ref", Kind::value}, {"fb", Kind::value}, {"threshold", Kind::value},
                                      {"start", Kind::value}});
    PhaseSetup setup;
    read_clocks(arguments, setup);

    Table table = read_table(arguments.files.front(),
                             {{setup.ref, Quantity::voltage}, {setup.fb, Quantity::voltage}});
    auto samples = measure_phase(table, setup);

    // Count the times from the first ref edge
    std::printf("# first ref edge at %.4f ns\n", samples.front().time * 1e9);
    std::printf("time_ns phase_error_ps\n");
    for (const auto& sample : samples)
        std::printf("%.4f %.4f\n", (sample.time - samples.front().time) * 1e9, sample.error * 1e12);
    return 0;
}

double tail_option(const Arguments& arguments)
{
    double tail = arguments.number("tail", 100.0) * 1e-9;
    if (tail <= 0.0)
        throw UsageError("--tail must be positive");
    return tail;
}

void print_response(const std::string& prefix, const ResponseFigures& figures)
{
    auto line = [&](const char* name, double value, int decimals) {
        std::printf("%s%s = %.*f\n", prefix.c_str(), name, decimals, value);
    };
    line("initial_ps", figures.initial * 1e12, 3);
    line("final_ps", figures.final_value * 1e12, 3);
    line("peak_ps", figures.peak * 1e12, 3);
    if (figures.peak_time)
        line("peak_ns", *figures.peak_time * 1e9, 3);
    line("settle_ns", figures.settle * 1e9, 3);
}

int run_response(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv, {{"tail", Kind::value}});
    double tail = tail_option(arguments);
    auto figures = measure_response(read_phase_table(arguments.files.front()), tail);
    if (!figures.peak_time)
        std::fprintf(stderr, "pllmeas: no overshoot, the phase error stays on the side of its first value\n");
    print_response("", figures);
    return 0;
}

int run_compare(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv, {{"tail", Kind::value}}, 2);
    double tail = tail_option(arguments);
    auto transistor = measure_response(read_phase_table(arguments.files[0]), tail);
    auto model = measure_response(read_phase_table(arguments.files[1]), tail);
    auto comparison = compare_responses(transistor, model);

    print_response("transistor_", transistor);
    print_response("model_", model);
    print("peak_error_pct", comparison.peak_error, 2);
    if (comparison.peak_time_error)
        print("peak_time_error_pct", *comparison.peak_time_error, 2);
    else
        std::fprintf(stderr, "pllmeas: the peak times are not compared, an overshoot is under 10 ps\n");
    print("settle_error_pct", comparison.settle_error, 2);
    print("step_error_pct", comparison.worst, 2);
    return 0;
}

int run_edge(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"signal", Kind::value}, {"threshold", Kind::value}, {"after", Kind::value},
                                      {"falling", Kind::flag}});
    std::string signal = arguments.text("signal");
    double threshold = arguments.number("threshold");
    double after = arguments.number("after") * 1e-9;
    Slope slope = arguments.flags.count("falling") ? Slope::falling : Slope::rising;

    Table table = read_table(arguments.files.front(), {{signal, Quantity::voltage}});
    print("edge_ns", measure_edge(table, signal, threshold, after, slope) * 1e9, 4);
    return 0;
}

int run_freq(int argc, char** argv)
{
    auto arguments = parse_arguments(argc, argv,
                                     {{"signal", Kind::value}, {"minus", Kind::value}, {"from", Kind::value},
                                      {"to", Kind::value}, {"threshold", Kind::value}});
    std::string signal = arguments.text("signal");
    auto minus = arguments.optional_text("minus");
    double from = arguments.number("from") * 1e-9;
    double to = arguments.number("to") * 1e-9;
    double threshold = arguments.number("threshold", 0.0);

    std::vector<ColumnRequest> requests{{signal, Quantity::voltage}};
    if (minus)
        requests.push_back({*minus, Quantity::voltage});
    Table table = read_table(arguments.files.front(), requests);
    print("freq_ghz", measure_frequency(table, signal, minus, from, to, threshold) * 1e-9, 6);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage_text, stderr);
        return 2;
    }

    std::string command = argv[1];
    if (command == "help" || command == "--help" || command == "-h") {
        std::fputs(usage_text, stdout);
        return 0;
    }

    try {
        if (command == "lock")
            return run_lock(argc, argv);
        if (command == "step")
            return run_step(argc, argv);
        if (command == "inlock")
            return run_inlock(argc, argv);
        if (command == "correction")
            return run_correction(argc, argv);
        if (command == "cycles")
            return run_cycles(argc, argv);
        if (command == "phase")
            return run_phase(argc, argv);
        if (command == "response")
            return run_response(argc, argv);
        if (command == "compare")
            return run_compare(argc, argv);
        if (command == "edge")
            return run_edge(argc, argv);
        if (command == "freq")
            return run_freq(argc, argv);
        throw UsageError("unknown subcommand " + command);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "pllmeas: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const MeasError& error) {
        std::fprintf(stderr, "pllmeas: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmeas: %s\n", error.what());
        return 1;
    }
}
