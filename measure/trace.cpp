// Waveform file reading
#include "trace.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

bool parse_number(const std::string& token, double& number)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(number);
}

std::string where(const std::string& path, int line)
{
    return path + " line " + std::to_string(line) + ": ";
}

}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    Table table;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;

        // Split the line into numbers
        std::istringstream words(line);
        std::vector<double> row;
        std::string token;
        double number = 0;
        while (words >> token) {
            if (!parse_number(token, number))
                throw MeasureError(where(path, line_number) + "not a number: " + token);
            row.push_back(number);
        }
        if (row.empty())
            continue;

        // Check the shape against the first data line
        if (row.size() % 2 != 0)
            throw MeasureError(where(path, line_number) + "odd number of columns, expected time value pairs");
        if (!table.rows.empty() && row.size() != table.rows.front().size())
            throw MeasureError(where(path, line_number) + std::to_string(row.size()) + " columns, the first data line has "
                               + std::to_string(table.rows.front().size()));

        // Check that every time column runs forward
        if (!table.rows.empty())
            for (std::size_t column = 0; column < row.size(); column += 2)
                if (row[column] < table.rows.back()[column])
                    throw MeasureError(where(path, line_number) + "time goes backwards");

        table.rows.push_back(std::move(row));
    }

    if (file.bad())
        throw MeasureError("cannot read " + path);
    if (table.rows.size() < 2)
        throw MeasureError(path + ": fewer than two data lines");
    return table;
}

Trace select_trace(const Table& table, int index, int minus)
{
    const int vectors = static_cast<int>(table.rows.front().size() / 2);
    for (int wanted : {index, minus})
        if (wanted >= vectors)
            throw MeasureError("vector index " + std::to_string(wanted) + " out of range, the file holds "
                               + std::to_string(vectors) + " vectors");

    Trace trace;
    trace.time.reserve(table.rows.size());
    trace.value.reserve(table.rows.size());
    for (const auto& row : table.rows) {
        double value = row[2 * index + 1];
        if (minus >= 0)
            value -= row[2 * minus + 1];
        trace.time.push_back(row[2 * index]);
        trace.value.push_back(value);
    }
    return trace;
}
