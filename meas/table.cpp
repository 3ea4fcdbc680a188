// ngspice wrdata reader
#include "pllmeas.h"

#include <algorithm>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <memory>

namespace pllmeas {

namespace {

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::string precise_nanoseconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6f ns", seconds * 1e9);
    return text;
}

std::string read_file(const std::string& path)
{
    if (std::filesystem::is_directory(path))
        throw MeasError(path + ": is a directory");

    std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "rb"), std::fclose);
    if (!file)
        throw MeasError("cannot open " + path + ": " + std::strerror(errno));

    // Reserve the file size, where it is known, to avoid copies while reading
    std::string text;
    if (std::fseek(file.get(), 0, SEEK_END) == 0) {
        long size = std::ftell(file.get());
        if (size > 0)
            text.reserve(static_cast<std::size_t>(size));
        std::rewind(file.get());
    }
    std::clearerr(file.get());

    std::vector<char> block(1 << 20);
    std::size_t count;
    while ((count = std::fread(block.data(), 1, block.size(), file.get())) > 0)
        text.append(block.data(), count);
    if (std::ferror(file.get()))
        throw MeasError("cannot read " + path + ": " + std::strerror(errno));
    return text;
}

std::vector<std::string> split_words(const char* begin, const char* end)
{
    std::vector<std::string> words;
    const char* p = begin;
    while (p < end) {
        while (p < end && is_blank(*p))
            ++p;
        const char* word = p;
        while (p < end && !is_blank(*p))
            ++p;
        if (p > word)
            words.emplace_back(word, p);
    }
    return words;
}

// Parse one number that ends at a blank or the end of the line
const char* parse_number(const char* p, const char* line_end, double& value)
{
    if (*p == '+' && p + 1 < line_end)
        ++p;
    auto [next, error] = std::from_chars(p, line_end, value);
    if (error != std::errc() || (next < line_end && !is_blank(*next)) || !std::isfinite(value))
        return nullptr;
    return next;
}

int find_column(const std::vector<std::string>& header, const std::string& name)
{
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end())
        return -1;
    if (std::find(found + 1, header.end(), name) != header.end())
        throw MeasError("vector " + name + " appears twice in the header");
    return static_cast<int>(found - header.begin());
}

// Accept a bare node or source name as well as the ngspice vector name.
// A voltage never falls back to i(...), because a node and a source can
// share a name (vdd) and the wrong vector would read without complaint.
int resolve_column(const std::vector<std::string>& header, const ColumnRequest& request)
{
    std::vector<std::string> candidates{request.name};
    if (request.quantity == Quantity::voltage) {
        candidates.push_back("v(" + request.name + ")");
    } else {
        candidates.push_back("i(" + request.name + ")");
        candidates.push_back(request.name + "#branch");
    }

    for (const auto& candidate : candidates) {
        int index = find_column(header, candidate);
        if (index >= 0)
            return index;
    }
    return -1;
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = columns.find(name);
    if (found == columns.end())
        throw MeasError("vector " + name + " was not read from " + path);
    return found->second;
}

Table read_table(const std::string& path, const std::vector<ColumnRequest>& requests)
{
    Table table;
    table.path = path;
    const std::string text = read_file(path);
    const char* p = text.data();
    const char* end = p + text.size();

    // Find the header line
    long line_number = 0;
    const char* line_end = p;
    std::vector<std::string> header;
    while (p < end && header.empty()) {
        line_end = std::find(p, end, '\n');
        ++line_number;
        header = split_words(p, line_end);
        p = line_end < end ? line_end + 1 : end;
    }
    if (header.empty())
        throw MeasError(path + ": file is empty");

    double probe;
    if (parse_number(header[0].data(), header[0].data() + header[0].size(), probe))
        throw MeasError(path + ": no header line of vector names (run wrdata after set wr_vecnames)");
    if (header[0] != "time")
        throw MeasError(path + ": first vector is " + header[0] + ", expected time");

    // Map the requested vectors to columns
    std::vector<std::vector<double>*> targets(header.size(), nullptr);
    std::vector<std::pair<std::vector<double>*, std::vector<double>*>> copies;
    targets[0] = &table.time;
    for (const auto& request : requests) {
        int index = resolve_column(header, request);
        if (index < 0)
            throw MeasError(path + ": no vector " + request.name + " in the header");
        auto* column = &table.columns[request.name];
        if (!targets[index])
            targets[index] = column;
        else if (targets[index] != column)
            copies.emplace_back(targets[index], column);
    }

    // Reserve one slot a line
    std::size_t line_estimate = static_cast<std::size_t>(std::count(p, end, '\n')) + 1;
    for (auto* target : targets)
        if (target)
            target->reserve(line_estimate);

    // Parse the rows
    const std::size_t width = header.size();
    while (p < end) {
        line_end = static_cast<const char*>(std::memchr(p, '\n', static_cast<std::size_t>(end - p)));
        if (!line_end)
            line_end = end;
        ++line_number;

        std::size_t field = 0;
        while (true) {
            while (p < line_end && is_blank(*p))
                ++p;
            if (p == line_end)
                break;

            double value;
            const char* next = parse_number(p, line_end, value);
            if (!next) {
                const char* word_end = std::find_if(p, line_end, is_blank);
                throw MeasError(path + ": line " + std::to_string(line_number) + ": cannot read number '" +
                                std::string(p, word_end) + "'");
            }
            if (field < width && targets[field])
                targets[field]->push_back(value);
            ++field;
            p = next;
        }

        if (field != 0 && field != width)
            throw MeasError(path + ": line " + std::to_string(line_number) + " has " + std::to_string(field) +
                            " fields, the header names " + std::to_string(width));
        if (field == width && table.time.size() > 1) {
            double now = table.time.back();
            double before = table.time[table.time.size() - 2];
            if (!(now >= before))
                throw MeasError(path + ": line " + std::to_string(line_number) + ": time " + precise_nanoseconds(now) +
                                " does not increase");

            // Keep the last of rows that print the same time
            // wrdata prints nine digits, so ngspice's smallest steps after a step cut read as equal times.
            if (now == before)
                for (auto* target : targets)
                    if (target)
                        target->erase(target->end() - 2);
        }
        p = line_end < end ? line_end + 1 : end;
    }

    if (table.time.size() < 2)
        throw MeasError(path + ": fewer than two rows of data");

    // Fill the names that ask for a column already read
    for (auto [source, target] : copies)
        *target = *source;
    return table;
}

}  // namespace pllmeas
