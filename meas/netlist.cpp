// Netlist rewriting for mismatch-free decks
#include "netlist.hpp"
#include "table.hpp"

#include <cctype>
#include <map>
#include <regex>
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

// A SPICE value: a number with an optional scale factor, or a braced expression
bool is_value(const std::string& word)
{
    if (word.size() >= 2 && word.front() == '{' && word.back() == '}') {
        int depth = 0;
        for (char c : word) {
            depth += (c == '{' || c == '(') - (c == '}' || c == ')');
            if (depth < 0)
                return false;
        }
        return depth == 0 && word.size() > 2;
    }
    static const std::regex number(R"([+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?(meg|mil|[tgkmunpfa])?)",
                                   std::regex::icase);
    return std::regex_match(word, number);
}

bool is_node(const std::string& word)
{
    return word.find_first_of("={}()") == std::string::npos;
}

bool is_parameter(const std::string& word)
{
    auto equals = word.find('=');
    if (equals == std::string::npos || equals == 0)
        return false;
    std::string name = word.substr(0, equals);
    return is_node(name) && is_value(word.substr(equals + 1));
}

// Nodes from `first` up to the parameters; every word after the first parameter must be one too
size_t node_count(const std::vector<std::string>& fields, size_t first, const std::string& where)
{
    size_t i = first;
    while (i < fields.size() && is_node(fields[i]))
        ++i;
    for (size_t j = i; j < fields.size(); ++j)
        if (!is_parameter(fields[j]))
            throw MeasureError(where + ": '" + fields[j] + "' stands where a node or a parameter (name=value) should");
    return i - first;
}

// Every line is a comment, a .subckt with its continuations, a device, a capacitor, an instance
// with its continuations or an .ends that closes the open .subckt
void check_netlist(const std::vector<std::string>& lines)
{
    static const std::regex model("[np]mos_[a-z0-9_]+", std::regex::icase);
    std::string block;
    size_t block_line = 0;

    // continued lines are joined before they are read
    struct Card {
        size_t line;
        std::string text;
        std::vector<std::string> fields;
    };
    std::vector<Card> cards;
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string& text = lines[i];
        std::string where = "netmerge: line " + std::to_string(i + 1);
        if (!text.empty() && text[0] == '+') {
            if (cards.empty())
                throw MeasureError(where + " continues no line: " + text);
            char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(cards.back().fields[0][0])));
            if (kind == 'n')
                throw MeasureError("netmerge: a device line continues, which the merge does not read: " + text);
            if (kind != 'x' && lower(cards.back().fields[0]) != ".subckt")
                throw MeasureError(where + " continues a line that takes no continuation: " + text);
            auto more = fields_of(text.substr(1));
            cards.back().fields.insert(cards.back().fields.end(), more.begin(), more.end());
            cards.back().text += "\n" + text;
            continue;
        }
        auto fields = fields_of(text);
        if (fields.empty() || fields[0][0] == '*')
            continue;
        cards.push_back({i + 1, text, fields});
    }

    // ports of the subcircuits defined here, against which their instances are counted
    std::map<std::string, size_t> ports;
    for (const auto& card : cards)
        if (lower(card.fields[0]) == ".subckt" && card.fields.size() > 2)
            ports[lower(card.fields[1])] = node_count(card.fields, 2, "netmerge: line " + std::to_string(card.line));

    for (const auto& card : cards) {
        const std::string& text = card.text;
        const auto& fields = card.fields;
        size_t number = card.line;
        std::string where = "netmerge: line " + std::to_string(number);
        std::string first = lower(fields[0]);
        char kind = first[0];
        if (first == ".subckt") {
            if (!block.empty())
                throw MeasureError(where + ": .subckt inside .subckt " + block + " of line " +
                                   std::to_string(block_line) + ", which has no .ends");
            if (fields.size() < 3 || !is_node(fields[1]) || node_count(fields, 2, where) == 0)
                throw MeasureError(where + ": a .subckt needs a name and its ports: " + text);
            block = fields[1];
            block_line = number;
        } else if (first == ".ends") {
            if (block.empty())
                throw MeasureError(where + ": .ends with no open .subckt");
            if (fields.size() > 2 || (fields.size() == 2 && lower(fields[1]) != lower(block)))
                throw MeasureError(where + ": .ends does not close .subckt " + block + ": " + text);
            block.clear();
        } else if (kind == 'n') {
            if (fields.size() < 6 || node_count(fields, 1, where) != 5 || !std::regex_match(fields[5], model))
                throw MeasureError("netmerge: a device needs four nodes and a model: " + text);
            if (block.empty())
                continue;
            fins_of(fields, text);
        } else if (kind == 'c') {
            if (fields.size() != 4 || !is_node(fields[1]) || !is_node(fields[2]) || !is_value(fields[3]))
                throw MeasureError(where + ": a capacitor needs two nodes and a value: " + text);
        } else if (kind == 'x') {
            size_t count = node_count(fields, 1, where);
            if (fields.size() < 3 || count < 2)
                throw MeasureError(where + ": an instance needs its nodes and a subcircuit: " + text);
            for (size_t i = 1; i < count; ++i)
                if (ports.count(lower(fields[i])))
                    throw MeasureError(where + ": '" + fields[count] + "' follows the subcircuit " + fields[i] +
                                       " where only parameters (name=value) may: " + text);
            auto defined = ports.find(lower(fields[count]));
            if (defined != ports.end() && defined->second != count - 1)
                throw MeasureError(where + ": " + std::to_string(count - 1) + " nodes for the " +
                                   std::to_string(defined->second) + " ports of " + fields[count] + ": " + text);
        } else {
            throw MeasureError(where + " is no comment, .subckt, .ends, device, capacitor or instance: " + text);
        }
    }
    if (!block.empty())
        throw MeasureError("netmerge: .subckt " + block + " of line " + std::to_string(block_line) +
                           " has no .ends, so the netlist was cut");
}

}  // namespace

std::string merge_parallel(const std::string& netlist)
{
    std::vector<std::string> lines;
    std::istringstream in(netlist);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    check_netlist(lines);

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
