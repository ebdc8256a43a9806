#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace zmeas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string path;
    std::vector<std::string> names;             // every column of the header
    std::vector<std::vector<double>> columns;   // stored columns only, empty otherwise

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

double parse_number(const std::string& text, const std::string& what);

// Reads an ngspice wrdata table (wr_singlescale, wr_vecnames). Only the time
// column and the wanted columns are stored, but every value is checked.
Table read_waveforms(const std::string& path, const std::vector<std::string>& wanted);

// Reads rows of exactly `fields` numbers. Blank lines, '#' comments and one
// leading line of names are skipped.
std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t fields);

}  // namespace zmeas
