#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace zmeas {

namespace {

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t pos = 0;
    while (pos < line.size()) {
        while (pos < line.size() && is_space(line[pos]))
            ++pos;
        std::size_t end = pos;
        while (end < line.size() && !is_space(line[end]))
            ++end;
        if (end > pos)
            words.push_back(line.substr(pos, end - pos));
        pos = end;
    }
    return words;
}

bool is_blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(), is_space);
}

bool starts_with_letter(const std::string& line)
{
    for (char c : line) {
        if (is_space(c))
            continue;
        return std::isalpha(static_cast<unsigned char>(c)) != 0;
    }
    return false;
}

std::ifstream open(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("cannot open " + path);
    return in;
}

std::string at_line(const std::string& path, std::size_t number)
{
    return path + " line " + std::to_string(number);
}

}  // namespace

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw Error(what + ": cannot read number '" + text + "'");
    return value;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    auto it = std::find(names.begin(), names.end(), name);
    if (it == names.end() || columns[static_cast<std::size_t>(it - names.begin())].empty())
        throw Error(path + ": no column '" + name + "'");
    return columns[static_cast<std::size_t>(it - names.begin())];
}

Table read_waveforms(const std::string& path, const std::vector<std::string>& wanted)
{
    std::ifstream in = open(path);
    Table table;
    table.path = path;

    // HEADER
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!is_blank(line))
            break;
    }
    if (is_blank(line))
        throw Error(path + ": empty file");
    if (!starts_with_letter(line))
        throw Error(path + ": first line holds no column names (write it with set wr_vecnames)");
    table.names = split(line);

    std::string all;
    for (const auto& name : table.names)
        all += " " + name;
    for (std::size_t i = 0; i < table.names.size(); ++i)
        for (std::size_t j = i + 1; j < table.names.size(); ++j)
            if (table.names[i] == table.names[j])
                throw Error(path + ": column '" + table.names[i] +
                            "' repeats (write it with set wr_singlescale)");
    for (const auto& name : wanted)
        if (std::find(table.names.begin(), table.names.end(), name) == table.names.end())
            throw Error(path + ": no column '" + name + "' (columns:" + all + ")");

    std::vector<bool> keep(table.names.size(), false);
    keep[0] = true;
    for (std::size_t i = 0; i < table.names.size(); ++i)
        keep[i] = keep[i] ||
                  std::find(wanted.begin(), wanted.end(), table.names[i]) != wanted.end();
    table.columns.resize(table.names.size());

    // ROWS
    std::vector<double> row(table.names.size());
    while (std::getline(in, line)) {
        ++number;
        const char* p = line.c_str();
        std::size_t count = 0;
        while (true) {
            while (*p != '\0' && is_space(*p))
                ++p;
            if (*p == '\0')
                break;
            char* end = nullptr;
            double value = std::strtod(p, &end);
            if (end == p || (*end != '\0' && !is_space(*end)) || !std::isfinite(value)) {
                const char* stop = p;
                while (*stop != '\0' && !is_space(*stop))
                    ++stop;
                throw Error(at_line(path, number) + ": cannot read number '" +
                            std::string(p, stop) + "'");
            }
            if (count < row.size())
                row[count] = value;
            ++count;
            p = end;
        }
        if (count == 0)
            continue;
        if (count != row.size())
            throw Error(at_line(path, number) + ": " + std::to_string(count) +
                        " values for " + std::to_string(row.size()) + " columns");
        if (!table.columns[0].empty() && row[0] < table.columns[0].back())
            throw Error(at_line(path, number) + ": time goes backwards");
        for (std::size_t i = 0; i < row.size(); ++i)
            if (keep[i])
                table.columns[i].push_back(row[i]);
    }
    if (table.columns[0].size() < 2)
        throw Error(path + ": fewer than two data rows");
    return table;
}

std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t fields)
{
    std::ifstream in = open(path);
    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    bool first = true;
    while (std::getline(in, line)) {
        ++number;
        auto words = split(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        bool header = first && starts_with_letter(line);
        first = false;
        if (header)
            continue;
        if (words.size() != fields)
            throw Error(at_line(path, number) + ": " + std::to_string(words.size()) +
                        " values, expected " + std::to_string(fields));
        std::vector<double> row;
        for (const auto& word : words)
            row.push_back(parse_number(word, at_line(path, number)));
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no data rows");
    return rows;
}

}  // namespace zmeas
