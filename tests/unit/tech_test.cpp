// ============================================================================
// tech_test.cpp    rule table and template readers
// ============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "tech/tech.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace avid;
using namespace avid_test;

namespace {

// ---- helpers ----------------------------------------------------------------

void save(const fs::path &path, const std::string &text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
}

std::vector<std::string> split_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string join_lines(const std::vector<std::string> &lines) {
    std::string text;
    for (const auto &line : lines)
        text += line + "\n";
    return text;
}

bool sets_key(const std::string &line, const std::string &key) {
    return std::regex_match(line, std::regex(key + R"(\s*=.*)"));
}

std::string replace_once(const std::string &text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw std::logic_error("'" + from + "' does not occur exactly once");
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// Rows of rules.toml run from their [[rule]] line to the next blank line.
std::pair<std::size_t, std::size_t> rule_row(const std::vector<std::string> &lines, const std::string &rule) {
    for (std::size_t first = 0; first < lines.size(); ++first) {
        if (lines[first] != "[[rule]]")
            continue;
        std::size_t end = first + 1;
        while (end < lines.size() && !lines[end].empty())
            ++end;
        for (std::size_t i = first; i < end; ++i)
            if (sets_key(lines[i], "name") && lines[i].find("\"" + rule + "\"") != std::string::npos)
                return {first, end};
    }
    throw std::logic_error("rules.toml has no row " + rule);
}

std::string edit_rule(const std::string &text, const std::string &rule, const std::string &key,
                      const std::string &value) {
    auto lines = split_lines(text);
    auto [first, end] = rule_row(lines, rule);
    for (std::size_t i = first; i < end; ++i)
        if (sets_key(lines[i], key)) {
            lines[i] = key + " = " + value;
            return join_lines(lines);
        }
    throw std::logic_error("rule " + rule + " has no " + key);
}

std::string drop_rule(const std::string &text, const std::string &rule) {
    auto lines = split_lines(text);
    auto [first, end] = rule_row(lines, rule);
    lines.erase(lines.begin() + static_cast<long>(first), lines.begin() + static_cast<long>(end));
    return join_lines(lines);
}

std::string edit_template(const std::string &text, const std::string &section, const std::string &key,
                          const std::string &value) {
    auto lines = split_lines(text);
    std::string current;
    for (auto &line : lines) {
        if (!line.empty() && line[0] == '[')
            current = line;
        else if (current == "[" + section + "]" && sets_key(line, key)) {
            line = key + " = " + value;
            return join_lines(lines);
        }
    }
    throw std::logic_error("template has no " + section + "." + key);
}

// A copy of tech/ with one file rewritten.
fs::path broken_tech(const fs::path &scratch, const std::string &file,
                     const std::function<std::string(const std::string &)> &edit) {
    fs::path dir = scratch / "tech";
    fs::create_directories(dir);
    for (const char *name : {"rules.toml", "template.toml", "layers.toml"})
        fs::copy_file(kSource + "/tech/" + name, dir / name);
    save(dir / file, edit(contents(dir / file)));
    return dir;
}

std::string load_error(const fs::path &dir) {
    try {
        Tech::load(dir.string());
    } catch (const TechError &e) {
        return e.what();
    }
    return "";
}

} // namespace

// ---- drawn values -----------------------------------------------------------

class RealRules : public ::testing::Test {
  protected:
    Rules rules = Rules::load(kSource + "/tech/rules.toml");
};

TEST_F(RealRules, DrawnIsKitPlusMargin) {
    EXPECT_EQ(rules.drawn("poly.2"), 46);
    EXPECT_EQ(rules.drawn("licon.1"), 34);
    EXPECT_EQ(rules.drawn("licon.2"), 38);
    EXPECT_EQ(rules.drawn("licon.11"), 15);
    EXPECT_EQ(rules.drawn("licon.4"), 4);
    EXPECT_EQ(rules.drawn("hvpoly.13"), 100);
    EXPECT_EQ(rules.drawn("nsd.5a"), 29);
    EXPECT_EQ(rules.drawn("hvdifftap.15a"), 64);
}

// The larger of kit + margin and the sum of the sum_of rows, in both orders
TEST_F(RealRules, SumOfRowsWhereLarger) {
    EXPECT_EQ(rules.drawn("hvdifftap.15b"), rules.drawn("hvntm.3") + rules.drawn("hvntm.6a"));
    EXPECT_EQ(rules.drawn("hvdifftap.15b"), from_um(0.41));
    EXPECT_EQ(rules.drawn("hvdifftap.20+17"), from_um(0.80));
    EXPECT_EQ(rules.drawn("difftap.3"), from_um(0.295));
}

TEST(SumOf, KitPlusMarginWhereLarger) {
    ScratchDir scratch("sum_of_smaller");
    auto dir = broken_tech(scratch.path(), "rules.toml",
                           [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "kit", "0.40"); });
    Tech tech = Tech::load(dir.string());
    EXPECT_EQ(tech.rules.drawn("hvdifftap.15b"), from_um(0.42));
}

TEST(SumOf, OneStepAboveKitPlusMargin) {
    ScratchDir scratch("sum_of_step");
    auto dir = broken_tech(scratch.path(), "rules.toml",
                           [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "kit", "0.385"); });
    Tech tech = Tech::load(dir.string());
    EXPECT_EQ(tech.rules.drawn("hvdifftap.15b"), from_um(0.41));
}

TEST_F(RealRules, AreaAndUnknownRows) {
    EXPECT_DOUBLE_EQ(rules.area("li.6"), 0.0561);
    EXPECT_THROW(rules.drawn("li.6"), TechError);
    EXPECT_THROW(rules.drawn("poly.99"), TechError);
}

TEST_F(RealRules, EveryRequiredRowPresent) {
    for (const auto &name : required_rules())
        EXPECT_EQ(rules.all().count(name), 1u) << name;
}

TEST(RealTech, LoadsTemplateAndLayers) {
    Tech tech = Tech::load(kSource + "/tech");
    EXPECT_EQ(tech.row_template.height, from_um(4.07));
    EXPECT_EQ(tech.row_template.site_width, from_um(0.48));
    EXPECT_EQ(tech.row_template.site, "avid_hv");
    EXPECT_EQ(tech.layers.at("poly"), std::make_pair(66, 20));
    EXPECT_EQ(tech.layers.at("li1.pin"), std::make_pair(67, 16));
    EXPECT_EQ(tech.layers.at("met1.label"), std::make_pair(68, 5));
}

// ---- kit value against the other sources ------------------------------------

TEST(SourceValues, SmallerMagicAccepted) {
    ScratchDir scratch("magic_ok");
    auto dir = broken_tech(scratch.path(), "rules.toml",
                           [](const std::string &t) { return edit_rule(t, "hvdifftap.20", "magic", "0.40"); });
    EXPECT_EQ(load_error(dir), "");
}

TEST(SourceValues, LargerPeripheryRefused) {
    ScratchDir scratch("periphery");
    auto dir = broken_tech(scratch.path(), "rules.toml",
                           [](const std::string &t) { return edit_rule(t, "hvdifftap.18", "periphery", "0.45"); });
    std::string message = load_error(dir);
    ASSERT_NE(message, "") << "periphery 0.45 above kit 0.43 was accepted";
    EXPECT_NE(message.find("rules.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("hvdifftap.18"), std::string::npos) << message;
    EXPECT_NE(message.find("periphery"), std::string::npos) << message;
    EXPECT_NE(message.find("legal"), std::string::npos) << message;
}

TEST(SourceValues, LargerMagicRefused) {
    ScratchDir scratch("magic");
    auto dir = broken_tech(scratch.path(), "rules.toml",
                           [](const std::string &t) { return edit_rule(t, "hvdifftap.20", "magic", "0.50"); });
    std::string message = load_error(dir);
    ASSERT_NE(message, "") << "magic 0.50 above kit 0.43 was accepted";
    EXPECT_NE(message.find("hvdifftap.20"), std::string::npos) << message;
    EXPECT_NE(message.find("magic"), std::string::npos) << message;
}

// ---- bad tech files ---------------------------------------------------------

namespace {

struct BadTech {
    std::string name;
    std::string file;
    std::function<std::string(const std::string &)> edit;
    std::string key;
    std::string legal;      // part of the legal range the message must give, if any
};

void PrintTo(const BadTech &c, std::ostream *out) { *out << c.name; }

class BadTechFile : public ::testing::TestWithParam<BadTech> {};

} // namespace

TEST_P(BadTechFile, RefusedWithMessage) {
    const BadTech &c = GetParam();
    ScratchDir scratch(c.name);
    fs::path dir = broken_tech(scratch.path(), c.file, c.edit);

    auto named = [&](const std::string &message) {
        EXPECT_NE(message.find(c.file), std::string::npos) << "file not named: " << message;
        EXPECT_NE(message.find(c.key), std::string::npos) << "key not named: " << message;
        EXPECT_NE(message.find("legal"), std::string::npos) << "no legal range: " << message;
        if (!c.legal.empty()) {
            EXPECT_NE(message.find(c.legal), std::string::npos) << "legal range lacks " << c.legal << ": " << message;
        }
    };

    // in the library
    std::string message = load_error(dir);
    ASSERT_NE(message, "") << "Tech::load accepted the file";
    named(message);

    // on the command line
    fs::path out = scratch.path() / "out";
    fs::path log = scratch.path() / "avid.log";
    int status = shell("cd '" + kSource + "' && '" + kAvid + "' cell cells/inv_1.cell --tech '" + dir.string() +
                       "' --out '" + out.string() + "' > '" + log.string() + "' 2>&1");
    EXPECT_NE(status, 0);
    named(contents(log));
    expect_failure_report(out, "inv_1", contents(log));
}

INSTANTIATE_TEST_SUITE_P(
    Tech, BadTechFile,
    ::testing::Values(
        BadTech{"template_off_grid", "template.toml",
                [](const std::string &t) { return edit_template(t, "ndiff", "side", "0.213"); }, "ndiff.side",
                "0.005"},
        BadTech{"rule_off_grid", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "poly.2", "kit", "0.212"); }, "poly.2", "0.005"},
        BadTech{"rule_row_missing", "rules.toml",
                [](const std::string &t) { return drop_rule(t, "licon.11"); }, "licon.11", ""},
        BadTech{"negative_margin", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "poly.2", "margin", "-0.02"); }, "poly.2.margin",
                "0.02"},
        BadTech{"sum_of_unknown_row", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "sum_of", "[\"hvntm.3\", \"hvntm.99\"]"); },
                "hvdifftap.15b.sum_of", "hvntm.99"},
        BadTech{"sum_of_one_row", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "sum_of", "[\"hvntm.3\"]"); },
                "hvdifftap.15b.sum_of", "two or more"},
        BadTech{"sum_of_not_names", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "sum_of", "0.41"); },
                "hvdifftap.15b.sum_of", "rule names"},
        BadTech{"sum_of_area_row", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "sum_of", "[\"hvntm.3\", \"li.6\"]"); },
                "hvdifftap.15b.sum_of", "area"},
        BadTech{"sum_of_nested", "rules.toml",
                [](const std::string &t) { return edit_rule(t, "hvdifftap.15b", "sum_of", "[\"hvntm.3\", \"difftap.3\"]"); },
                "hvdifftap.15b.sum_of", "difftap.3"},
        BadTech{"rules_kit_nokit", "rules.toml",
                [](const std::string &t) { return replace_once(t, "kit = \"sky130\"", "kit = \"nokit\""); }, "kit",
                "sky130"},
        BadTech{"gate_edge_below_end_cap", "template.toml",
                [](const std::string &t) { return edit_template(t, "ndiff", "gate_edge", "0.26"); },
                "ndiff.gate_edge", "0.265"},
        BadTech{"template_kit_nokit", "template.toml",
                [](const std::string &t) { return replace_once(t, "kit = \"sky130\"", "kit = \"nokit\""); }, "kit",
                "sky130"}),
    [](const ::testing::TestParamInfo<BadTech> &info) { return info.param.name; });
