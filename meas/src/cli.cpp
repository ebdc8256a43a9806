#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "measure.hpp"
#include "table.hpp"

namespace zmeas {

namespace {

const char* usage =
    "usage:\n"
    "  zmeas edges FILE COLUMN --level V [--falling] [--from T] [--to T]\n"
    "  zmeas period FILE COLUMN --level V [--from T] [--to T] [--min-edges N]\n"
    "  zmeas bands FILE\n"
    "  zmeas tdc FILE\n"
    "  zmeas tie FILE COLUMN --level V --from T --to T --period P\n"
    "  zmeas power FILE VCOLUMN ICOLUMN --from T --to T\n"
    "  zmeas loop FILE --ref COL --fb COL --ckr COL --out COL --flag COL [--from T]\n"
    "             --q COL0,...,COL7 --level V --ratio N --fref F [--window 10]\n";

struct Command {
    std::string name;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& option) const { return options.count(option) > 0; }

    const std::string& text(const std::string& option) const
    {
        auto it = options.find(option);
        if (it == options.end())
            throw Error(option + " is required");
        return it->second;
    }

    double number(const std::string& option) const { return parse_number(text(option), option); }

    double number(const std::string& option, double fallback) const
    {
        return has(option) ? number(option) : fallback;
    }

    int integer(const std::string& option, int low) const
    {
        double value = number(option);
        if (value != std::floor(value) || value < low || value > 1e9)
            throw Error(option + " must be a whole number of at least " + std::to_string(low));
        return static_cast<int>(value);
    }
};

Command parse(const std::vector<std::string>& arguments, std::size_t positionals,
              const std::set<std::string>& valued, const std::set<std::string>& switches)
{
    Command command;
    command.name = arguments.front();
    for (std::size_t i = 1; i < arguments.size(); ++i) {
        const std::string& word = arguments[i];
        if (word.rfind("--", 0) != 0) {
            command.positional.push_back(word);
        } else if (switches.count(word)) {
            command.flags.insert(word);
        } else if (valued.count(word)) {
            if (i + 1 >= arguments.size())
                throw Error(word + " needs a value");
            command.options[word] = arguments[++i];
        } else {
            throw Error("unknown option " + word);
        }
    }
    if (command.positional.size() != positionals)
        throw Error("expected " + std::to_string(positionals) +
                    " file and column arguments, got " +
                    std::to_string(command.positional.size()));
    return command;
}

void figure(std::ostream& out, const char* name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.10g", value);
    out << name << " = " << text << '\n';
}

void figure(std::ostream& out, const char* name, long value)
{
    out << name << " = " << value << '\n';
}

struct Window {
    double from;
    double to;
    std::vector<double> edges;
};

// Rising or falling edges of the first column named, between --from and --to. The window
// defaults to the whole table and may not end after it, since a run that stopped early must
// not pass for a clock that stopped.
Window window_edges(const Command& command, bool rising)
{
    const std::string& path = command.positional[0];
    const std::string& name = command.positional[1];
    Table table = read_waveforms(path, {name});
    const auto& time = table.time();
    if (time.empty())
        throw Error(path + ": no data");
    Window window{std::max(command.number("--from", time.front()), time.front()),
                  command.number("--to", time.back()), {}};
    if (window.to > time.back() * (1 + 1e-12))
        throw Error("the window ends at " + std::to_string(window.to) + " s, after the data (" +
                    std::to_string(time.back()) + " s)");
    if (!(window.to > window.from))
        throw Error("the window is empty (--to must exceed --from)");
    window.edges = crossings(time, table.column(name), command.number("--level"), rising,
                             window.from, window.to);
    return window;
}

// COMMANDS
void edges(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 2, {"--level", "--from", "--to"}, {"--falling"});
    auto found = window_edges(command, command.flags.count("--falling") == 0).edges;
    if (found.empty())
        throw Error("no crossing of " + command.positional[1] + " in the window");
    for (double t : found) {
        char text[64];
        std::snprintf(text, sizeof text, "%.12g", t);
        out << text << '\n';
    }
}

void period(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 2, {"--level", "--from", "--to", "--min-edges"}, {});
    int minimum = command.has("--min-edges") ? command.integer("--min-edges", 2) : 3;
    auto window = window_edges(command, true);
    const auto& edges = window.edges;
    if (edges.size() < static_cast<std::size_t>(minimum))
        throw Error("too few rising edges on " + command.positional[1] + " (" +
                    std::to_string(edges.size()) + ", need " + std::to_string(minimum) + ")");
    double value = fit_period(edges);
    if (!(value > 0))
        throw Error("edge times do not increase");
    require_clock(edges, window.from, window.to, value, command.positional[1]);
    figure(out, "period_s", value);
    figure(out, "freq_hz", 1 / value);
    figure(out, "edges", static_cast<long>(edges.size()));
}

void bands(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 1, {}, {});
    const std::string& path = command.positional[0];
    std::vector<BandPoint> points;
    for (const auto& row : read_rows(path, 3)) {
        if (row[0] != std::floor(row[0]) || row[1] != std::floor(row[1]))
            throw Error(path + ": band and fine must be whole numbers");
        points.push_back({static_cast<int>(row[0]), static_cast<int>(row[1]), row[2]});
    }
    BandSummary summary;
    try {
        summary = analyse_bands(points);
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    figure(out, "f_low_mhz", summary.f_low_mhz);
    figure(out, "f_high_mhz", summary.f_high_mhz);
    figure(out, "overlap_pct", summary.overlap_pct);
    figure(out, "band_step_mhz", summary.band_step_mhz);
    figure(out, "fine_step_mhz", summary.fine_step_mhz);
}

void tdc(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 1, {}, {});
    const std::string& path = command.positional[0];
    auto rows = read_rows(path, 2);
    if (rows.size() != 8)
        throw Error(path + ": " + std::to_string(rows.size()) + " thresholds, expected 8");
    std::vector<double> thresholds(8, NAN);
    for (const auto& row : rows) {
        if (row[0] != std::floor(row[0]) || row[0] < 0 || row[0] > 7)
            throw Error(path + ": index must be 0 to 7");
        auto index = static_cast<std::size_t>(row[0]);
        if (!std::isnan(thresholds[index]))
            throw Error(path + ": index " + std::to_string(index) + " is given twice");
        thresholds[index] = row[1];
    }
    TdcSummary summary = analyse_tdc(thresholds);
    figure(out, "step_ps", summary.step_ps);
    figure(out, "missing_codes", static_cast<long>(summary.missing_codes));
    figure(out, "dnl_max_lsb", summary.dnl_max_lsb);
    figure(out, "offset_ps", summary.offset_ps);
}

void tie(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 2, {"--level", "--from", "--to", "--period"}, {});
    command.text("--from");
    command.text("--to");
    double nominal = command.number("--period");
    if (!(nominal > 0))
        throw Error("--period must be positive");
    auto window = window_edges(command, true);
    const auto& edges = window.edges;
    if (edges.size() < 3)
        throw Error("too few rising edges on " + command.positional[1] + " (" +
                    std::to_string(edges.size()) + ", need 3)");
    require_clock(edges, window.from, window.to, nominal, command.positional[1]);
    TieSummary summary = analyse_tie(edges, nominal);
    figure(out, "tie_pp_ps", summary.pp_ps);
    figure(out, "tie_rms_ps", summary.rms_ps);
    figure(out, "edges", static_cast<long>(summary.edges));
}

void power(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    Command command = parse(arguments, 3, {"--from", "--to"}, {});
    const std::string& path = command.positional[0];
    const std::string& voltage = command.positional[1];
    const std::string& current = command.positional[2];
    Table table = read_waveforms(path, {voltage, current});
    double watts = mean_power(table.time(), table.column(voltage), table.column(current),
                              command.number("--from"), command.number("--to"));
    if (watts < 0)
        throw Error("mean of -v*i is negative (" + std::to_string(watts * 1e3) +
                    " mW), check the current's sign and column");
    figure(out, "power_mw", watts * 1e3);
}

void loop(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& notes)
{
    Command command = parse(arguments, 1,
                            {"--ref", "--fb", "--ckr", "--out", "--flag", "--q", "--level",
                             "--ratio", "--fref", "--window", "--from"},
                            {});
    const std::string& path = command.positional[0];

    std::vector<std::string> bits;
    const std::string& list = command.text("--q");
    std::size_t start = 0;
    while (true) {
        std::size_t comma = list.find(',', start);
        bits.push_back(list.substr(start, comma - start));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    if (bits.size() != 8)
        throw Error("--q needs 8 columns, got " + std::to_string(bits.size()));

    std::vector<std::string> names = {command.text("--ref"), command.text("--fb"),
                                      command.text("--ckr"), command.text("--out"),
                                      command.text("--flag")};
    names.insert(names.end(), bits.begin(), bits.end());
    double level = command.number("--level");
    int ratio = command.integer("--ratio", 1);
    double fref = command.number("--fref");
    if (!(fref > 0))
        throw Error("--fref must be positive");
    int window = command.has("--window") ? command.integer("--window", 1) : 10;

    Table table = read_waveforms(path, names);
    LoopSignals signals{&table.time(),         &table.column(names[0]), &table.column(names[1]),
                        &table.column(names[2]), &table.column(names[3]), &table.column(names[4]),
                        {}};
    for (const auto& bit : bits)
        signals.q.push_back(&table.column(bit));
    double from = command.has("--from") ? command.number("--from")
                                        : -std::numeric_limits<double>::infinity();
    LoopSummary summary = analyse_loop(signals, level, ratio, fref, window, from);

    std::string csv = path + ".cycles.csv";
    std::ofstream file(csv);
    file << "cycle,t_ref_s,error_ps,code,flag\n";
    for (std::size_t k = 0; k < summary.cycles.size(); ++k) {
        const Cycle& cycle = summary.cycles[k];
        char line[160];
        std::snprintf(line, sizeof line, "%zu,%.12g,%.4f,%d,%d\n", k, cycle.t_ref,
                      cycle.error * 1e12, cycle.code, cycle.flag ? 1 : 0);
        file << line;
    }
    file.close();
    if (!file)
        throw Error("cannot write " + csv);

    figure(out, "locked", static_cast<long>(summary.locked ? 1 : 0));
    figure(out, "lock_cycle", static_cast<long>(summary.lock_cycle));
    if (summary.out_running)
        figure(out, "period_error_pct", summary.period_error_pct);
    else
        notes << "zmeas loop: not locked, " << summary.out_problem << "; no period error\n";
    figure(out, "code_min", static_cast<long>(summary.code_min));
    figure(out, "code_max", static_cast<long>(summary.code_max));
    figure(out, "out_edges", summary.out_edges);
}

}  // namespace

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    using Handler = void (*)(const std::vector<std::string>&, std::ostream&, std::ostream&);
    const std::map<std::string, Handler> commands = {
        {"edges", edges}, {"period", period}, {"bands", bands}, {"tdc", tdc},
        {"tie", tie},     {"power", power},   {"loop", loop}};

    if (arguments.empty() || !commands.count(arguments.front())) {
        if (!arguments.empty())
            err << "zmeas: unknown command '" << arguments.front() << "'\n";
        err << usage;
        return 2;
    }

    // Figures are held back until the command has succeeded, so a failure
    // never leaves part of a result on stdout.
    std::ostringstream figures;
    std::ostringstream notes;
    try {
        commands.at(arguments.front())(arguments, figures, notes);
    } catch (const std::exception& error) {
        err << "zmeas " << arguments.front() << ": " << error.what() << '\n';
        return 2;
    }
    err << notes.str();
    out << figures.str();
    out.flush();
    return out ? 0 : 2;
}

}  // namespace zmeas
