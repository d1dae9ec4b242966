// ============================================================================
// test_liberty_header.cc  library header values and units
// ============================================================================

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "liberty/header.h"
#include "liberty/reader.h"
#include "paths.h"

namespace acvex {
namespace {


// Text of the library ahead of its first cell, where the header lives.
std::string headerText(const std::string &path)
{
  std::ifstream stream(path);
  std::stringstream buffer;
  buffer << stream.rdbuf();
  std::string text = buffer.str();
  return text.substr(0, text.find("cell ("));
}

std::string grepValue(const std::string &text, const std::string &name)
{
  std::regex pattern("\\b" + name + "\\s*:\\s*\"?([^\";\\s]+)\"?\\s*;");
  std::smatch match;
  if (!std::regex_search(text, match, pattern))
    return "";
  return match[1];
}

void expectError(const std::string &path, int line, const std::string &words)
{
  try {
    readLibertyHeaderFile(path);
    ADD_FAILURE() << path << " was read without an error";
  }
  catch (const LibertyError &error) {
    std::string message = error.what();
    std::string prefix = path + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(error.line(), line) << message;
    EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

// ----------------------------------------------------------------------------
// kit header

TEST(LibertyHeader, KitValues)
{
  std::string path = kitLibertyPath();
  LibertyHeader header = readLibertyHeaderFile(path);
  EXPECT_EQ(header.source_file, path);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25.0);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50.0);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 80.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 20.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80.0);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(header.timeScale(), 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitive_load_scale, 1.0);
  EXPECT_EQ(header.capacitive_load_name, "pf");
  EXPECT_DOUBLE_EQ(header.capacitanceScale(), 1e-12);
  EXPECT_NEAR(header.slewSpanRise(), 0.6, 1e-12);
  EXPECT_NEAR(header.slewSpanFall(), 0.6, 1e-12);
}

TEST(LibertyHeader, KitValuesMatchPlainText)
{
  std::string path = kitLibertyPath();
  LibertyHeader header = readLibertyHeaderFile(path);
  std::string text = headerText(path);

  std::vector<std::pair<std::string, double>> numbers = {
    {"nom_voltage",                   header.nom_voltage},
    {"nom_temperature",               header.nom_temperature},
    {"slew_derate_from_library",      header.slew_derate},
    {"input_threshold_pct_rise",      header.input_threshold_rise},
    {"output_threshold_pct_fall",     header.output_threshold_fall},
    {"slew_lower_threshold_pct_rise", header.slew_lower_rise},
    {"slew_upper_threshold_pct_fall", header.slew_upper_fall},
  };
  for (const auto &[name, value] : numbers) {
    std::string found = grepValue(text, name);
    ASSERT_FALSE(found.empty()) << name << " not found in " << path;
    EXPECT_DOUBLE_EQ(std::stod(found), value) << name;
  }
  EXPECT_EQ(grepValue(text, "time_unit"), header.time_unit);
  EXPECT_EQ(grepValue(text, "leakage_power_unit"), header.leakage_power_unit);
}

// ----------------------------------------------------------------------------
// case files

TEST(LibertyHeader, GoodCase)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.6);
  EXPECT_DOUBLE_EQ(header.nom_temperature, -40.0);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 45.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 55.0);
  EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
  EXPECT_EQ(header.current_unit, "1uA");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_DOUBLE_EQ(header.timeScale(), 100e-12);
  EXPECT_DOUBLE_EQ(header.capacitanceScale(), 10e-15);
  EXPECT_NEAR(header.slewSpanRise(), 0.8, 1e-12);
  EXPECT_NEAR(header.slewSpanFall(), 0.4, 1e-12);
}

TEST(LibertyHeader, MissingAttributeNamesLibraryLine)
{
  expectError(casePath("header_missing_derate.lib"), 4,
              "slew_derate_from_library");
}

TEST(LibertyHeader, BadNumberNamesAttributeLine)
{
  expectError(casePath("header_bad_number.lib"), 12, "nom_voltage value '1.6x'");
}

TEST(LibertyHeader, RangeAndNumberChecks)
{
  std::string good = casePath("header_good.lib");
  std::ifstream stream(good);
  std::stringstream buffer;
  buffer << stream.rdbuf();
  std::string text = buffer.str();

  auto lineOfError = [&](const std::string &from, const std::string &to) {
    std::string edited = text;
    edited.replace(edited.find(from), from.size(), to);
    try {
      readLibertyHeader(*readLibertyText(edited, "edited.lib", true));
    }
    catch (const LibertyError &error) {
      return error.line();
    }
    return 0;
  };
  EXPECT_EQ(lineOfError("upper_threshold_pct_rise : 90.0",
                        "upper_threshold_pct_rise : 5.0"), 19);
  EXPECT_EQ(lineOfError("input_threshold_pct_rise : 50.0",
                        "input_threshold_pct_rise : 100.0"), 14);
  EXPECT_EQ(lineOfError("derate_from_library : 0.5", "derate_from_library : 0"), 22);
  EXPECT_EQ(lineOfError("nom_voltage : 1.60", "nom_voltage : -1.8"), 12);
  EXPECT_EQ(lineOfError("nom_voltage : 1.60", "nom_voltage : abc"), 12);
  EXPECT_EQ(lineOfError("nom_voltage : 1.60", "nom_voltage : \"\""), 12);
  EXPECT_EQ(lineOfError("\"100ps\"", "\"100xs\""), 6);
  EXPECT_EQ(lineOfError("10, FF", "10, uh"), 11);
}

// ----------------------------------------------------------------------------
// units and JSON

TEST(LibertyHeader, UnitScales)
{
  LibertyHeader header;
  const std::vector<std::pair<std::string, double>> times = {
    {"1ns", 1e-9}, {"1ps", 1e-12}, {"100ps", 100e-12}, {"1us", 1e-6},
  };
  for (const auto &[unit, scale] : times) {
    header.time_unit = unit;
    EXPECT_DOUBLE_EQ(header.timeScale(), scale) << unit;
  }
  header.time_unit = "1parsec";
  EXPECT_THROW(header.timeScale(), std::invalid_argument);
  header.time_unit = "ns";
  EXPECT_THROW(header.timeScale(), std::invalid_argument);

  header.capacitive_load_scale = 1.0;
  header.capacitive_load_name = "PF";
  EXPECT_DOUBLE_EQ(header.capacitanceScale(), 1e-12);
  header.capacitive_load_name = "ff";
  EXPECT_DOUBLE_EQ(header.capacitanceScale(), 1e-15);
  header.capacitive_load_name = "nF";
  EXPECT_DOUBLE_EQ(header.capacitanceScale(), 1e-9);
  header.capacitive_load_name = "uh";
  EXPECT_THROW(header.capacitanceScale(), std::invalid_argument);
}

TEST(LibertyHeader, JsonRoundTrip)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  nlohmann::json json = headerToJson(header);
  EXPECT_DOUBLE_EQ(json.at("slew_derate_from_library").get<double>(), 0.5);
  EXPECT_EQ(json.at("capacitive_load_unit")[1], "FF");

  LibertyHeader back = headerFromJson(nlohmann::json::parse(json.dump()));
  EXPECT_EQ(headerToJson(back), json);
  EXPECT_EQ(back.source_file, header.source_file);
  EXPECT_EQ(back.slew_upper_fall, header.slew_upper_fall);
  EXPECT_EQ(back.capacitive_load_name, "FF");

  json.erase("nom_temperature");
  EXPECT_THROW(headerFromJson(json), std::runtime_error);
}

// The JSON path applies the same range checks as the Liberty path
TEST(LibertyHeader, JsonRangeChecks)
{
  nlohmann::json good = headerToJson(readLibertyHeaderFile(casePath("header_good.lib")));
  auto messageOf = [&](const char *key, const nlohmann::json &value) {
    nlohmann::json edited = good;
    edited[key] = value;
    try {
      headerFromJson(edited);
    }
    catch (const std::runtime_error &error) {
      return std::string(error.what());
    }
    return std::string();
  };
  struct Garbled { const char *key; nlohmann::json value; const char *named; };
  for (const Garbled &garbled : {
         Garbled{"slew_derate_from_library", 0, "slew_derate_from_library"},
         Garbled{"slew_derate_from_library", -0.5, "slew_derate_from_library"},
         Garbled{"slew_lower_threshold_pct_rise", 95.0, "slew_upper_threshold_pct_rise"},
         Garbled{"slew_lower_threshold_pct_fall", 70.0, "slew_upper_threshold_pct_fall"},
         Garbled{"input_threshold_pct_rise", 150.0, "input_threshold_pct_rise"},
         Garbled{"input_threshold_pct_fall", 0.0, "input_threshold_pct_fall"},
         Garbled{"output_threshold_pct_rise", 100.0, "output_threshold_pct_rise"},
         Garbled{"output_threshold_pct_fall", -5.0, "output_threshold_pct_fall"},
         Garbled{"nom_voltage", 0.0, "nom_voltage"},
         Garbled{"nom_voltage", nullptr, "nom_voltage"},
         Garbled{"time_unit", "1xs", "time_unit"},
         Garbled{"capacitive_load_unit", nlohmann::json::array({0, "pf"}), "capacitive_load_unit"},
         Garbled{"capacitive_load_unit", nlohmann::json::array({1, "uh"}), "capacitive_load_unit"}}) {
    std::string message = messageOf(garbled.key, garbled.value);
    EXPECT_NE(message.find(std::string("'") + garbled.named + "'"), std::string::npos)
      << garbled.key << " = " << garbled.value.dump() << ": " << message;
  }
  EXPECT_EQ(messageOf("slew_derate_from_library", 1.0), "");
}

} // namespace
} // namespace acvex
