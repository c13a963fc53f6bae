// -----------------------------------------------------------------------------
// extraction.cpp    net capacitance of an extracted netlist
// -----------------------------------------------------------------------------
#include "extraction.hpp"

#include "checks.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <utility>
#include <vector>

namespace pll::measure {

namespace {

struct Card {
    std::size_t line;
    std::string text;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return std::tolower(character); });
    return text;
}

// Cards with their continuation lines joined, comments and blank lines left out
std::vector<Card> read_cards(const std::string& path)
{
    std::ifstream file(path);
    require(file.is_open(), path + ": cannot be opened");

    std::vector<Card> cards;
    std::string       line;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        if (line[first] == '+') {
            require(!cards.empty(), path + " line " + std::to_string(number)
                                        + ": continuation with no card before it");
            cards.back().text += " " + line.substr(first + 1);
            continue;
        }
        cards.push_back({number, line.substr(first)});
    }
    require(!file.bad(), path + ": read failed");
    return cards;
}

// SPICE value with an optional scale suffix and nothing after it
double spice_value(const std::string& text, const std::string& where)
{
    double number = 0.0;
    auto [next, status] = std::from_chars(text.data(), text.data() + text.size(), number);
    require(status == std::errc(), where + "value '" + text + "' is not a number");

    static const std::pair<const char*, double> scales[] = {
        {"", 1.0},     {"meg", 1e6}, {"t", 1e12}, {"g", 1e9},  {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},   {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    std::string suffix = lower(std::string(next, text.data() + text.size()));
    for (const auto& [name, scale] : scales) {
        if (suffix == name) {
            double value = number * scale;
            require(std::isfinite(value) && value >= 0.0,
                    where + "value '" + text + "' is not a capacitance");
            return value;
        }
    }
    throw MeasureError(where + "value '" + text + "' has an unknown suffix");
}

}  // namespace

double net_capacitance(const std::string& path, const std::string& net)
{
    require(!net.empty(), "no net named");
    std::string wanted = lower(net);

    double total = 0.0;
    bool   found = false;
    for (const Card& card : read_cards(path)) {
        if (std::tolower(static_cast<unsigned char>(card.text[0])) != 'c')
            continue;
        std::string where = path + " line " + std::to_string(card.line) + ": ";
        std::istringstream       fields(card.text);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        require(words.size() == 4, where + "a capacitor needs a name, two nets and a value, found "
                                       + std::to_string(words.size()) + " fields");

        double value = spice_value(words[3], where);
        std::string first = lower(words[1]), second = lower(words[2]);
        if (first == second)
            continue;
        if (first == wanted || second == wanted) {
            total += value;
            found = true;
        }
    }
    require(found, path + ": no capacitor on net " + net);
    return total;
}

}  // namespace pll::measure
