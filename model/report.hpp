// Figures on stdout as "name = number", notes on stderr
#pragma once

#include <string>

namespace model {

void figure(const std::string& name, double value, int decimals);
void note(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

}  // namespace model
