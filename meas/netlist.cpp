// Netlist rewriting for mismatch-free decks
#include "netlist.hpp"
#include "table.hpp"

#include <cctype>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace meas {

namespace {

std::vector<std::string> fields_of(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream in(line);
    std::string field;
    while (in >> field) {
        if (field[0] == '$')
            break;
        fields.push_back(field);
    }
    return fields;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_device(const std::string& line)
{
    return !line.empty() && (line[0] == 'N' || line[0] == 'n');
}

bool is_fins(const std::string& field)
{
    return lower(field.substr(0, 5)) == "nfin=";
}

int fins_of(const std::vector<std::string>& fields, const std::string& line)
{
    for (size_t i = 6; i < fields.size(); ++i) {
        if (is_fins(fields[i])) {
            std::string value = fields[i].substr(5);
            if (value.empty() || value.find_first_not_of("0123456789") != std::string::npos)
                throw MeasureError("netmerge: nfin is not a whole number on: " + line);
            return std::stoi(value);
        }
    }
    throw MeasureError("netmerge: no nfin on: " + line);
}

// subcircuit, nodes, model and every parameter but nfin
std::string key_of(const std::string& block, const std::vector<std::string>& fields, const std::string& line)
{
    if (fields.size() < 6)
        throw MeasureError("netmerge: a device needs four nodes and a model: " + line);
    std::string key = block;
    for (size_t i = 1; i < fields.size(); ++i)
        if (i < 6 || !is_fins(fields[i]))
            key += " " + fields[i];
    return key;
}

}  // namespace

std::string merge_parallel(const std::string& netlist)
{
    std::vector<std::string> lines;
    std::istringstream in(netlist);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);

    bool device = false;
    for (const auto& text : lines) {
        bool continuation = !text.empty() && text[0] == '+';
        if (continuation && device)
            throw MeasureError("netmerge: a device line continues, which the merge does not read: " + text);
        if (!continuation)
            device = is_device(text);
    }

    // fins a merged device
    std::map<std::string, int> total;
    std::string block;
    for (const auto& text : lines) {
        if (!text.empty() && text[0] == '+')
            continue;
        bool device = is_device(text);
        auto fields = fields_of(text);
        if (!fields.empty() && lower(fields[0]) == ".subckt" && fields.size() > 1)
            block = fields[1];
        else if (!fields.empty() && lower(fields[0]) == ".ends")
            block.clear();
        else if (device && !block.empty()) {
            std::string key = key_of(block, fields, text);
            total[key] += fins_of(fields, text);
        }
    }

    std::ostringstream out;
    std::set<std::string> done;
    block.clear();
    for (const auto& text : lines) {
        auto fields = fields_of(text);
        bool continuation = !text.empty() && text[0] == '+';
        if (!continuation && !fields.empty() && lower(fields[0]) == ".subckt" && fields.size() > 1)
            block = fields[1];
        else if (!continuation && !fields.empty() && lower(fields[0]) == ".ends")
            block.clear();
        if (!continuation && is_device(text) && !block.empty()) {
            std::string key = key_of(block, fields, text);
            if (!done.insert(key).second)
                continue;
            std::string merged = fields[0];
            for (size_t i = 1; i < fields.size(); ++i)
                merged += " " + (i >= 6 && is_fins(fields[i]) ? "nfin=" + std::to_string(total[key]) : fields[i]);
            out << merged << "\n";
            continue;
        }
        out << text << "\n";
    }
    return out.str();
}

}  // namespace meas
