// Figures on stdout as "name = number", notes on stderr
#pragma once

#include <string>
#include <vector>

namespace model {

void figure(const std::string& name, double value, int decimals);
void note(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

// least, greatest and mean of the seeds' own figures
struct Spread {
    double least;
    double greatest;
    double mean;
};
Spread spread(const std::vector<double>& values);

// The model's CPU time: process CPU seconds, and the reference cycles that every plant ran (each
// plant adds its own when it ends)
double cpu_seconds();
void count_reference_cycles(long cycles);
long reference_cycles_counted();

}  // namespace model
