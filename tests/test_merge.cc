// ============================================================================
// test_merge.cc  library merge, table templates and the writer
// ============================================================================

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "char/cell.h"
#include "liberty/header.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "map/mapcheck.h"
#include "map/process.h"
#include "paths.h"

namespace acvex {
namespace {

namespace fs = std::filesystem;

const char *const corner = "tt_025C_1v80";

// Geometric axis in SI, count points
std::vector<double> axis(double first, double last, int count)
{
  std::vector<double> points;
  for (int i = 0; i < count; i++)
    points.push_back(first * std::pow(last / first, double(i) / (count - 1)));
  return points;
}

// Table whose values differ everywhere
Table table(const std::vector<double> &slews, const std::vector<double> &loads, double base)
{
  std::vector<double> values;
  for (size_t i = 0; i < slews.size(); i++)
    for (size_t j = 0; j < loads.size(); j++)
      values.push_back(base + 1e-12 * (3 * i + 7 * j + i * j));
  return Table(slews, loads, values);
}

CellGroup inverter(const std::string &name, const std::vector<double> &slews,
                   const std::vector<double> &loads)
{
  CellGroup cell;
  cell.name = name;
  cell.footprint = "sky130_fd_sc_hd__inv";
  cell.area = 3.7536;
  cell.pg_pins = {{"VGND", "primary_ground", "VNB"}, {"VPWR", "primary_power", "VPB"}};
  PinGroup input;
  input.name = "A";
  input.direction = "input";
  input.related_power_pin = "VPWR";
  input.related_ground_pin = "VGND";
  input.capacitance = input.rise_capacitance = input.fall_capacitance = 2e-15;
  PinGroup output;
  output.name = "Y";
  output.direction = "output";
  output.function = "(!A)";
  output.related_power_pin = "VPWR";
  output.related_ground_pin = "VGND";
  TimingGroup timing;
  timing.related_pin = "A";
  timing.timing_sense = "negative_unate";
  for (const char *kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    timing.tables.emplace_back(kind, table(slews, loads, 20e-12));
  output.timings.push_back(timing);
  cell.pins = {input, output};
  return cell;
}

PinGroup inputPin(const std::string &name, double capacitance)
{
  PinGroup pin;
  pin.name = name;
  pin.direction = "input";
  pin.related_power_pin = "VPWR";
  pin.related_ground_pin = "VGND";
  pin.capacitance = pin.rise_capacitance = pin.fall_capacitance = capacitance;
  return pin;
}

// The writer's refusal of a cell, or empty when it is written
std::string writerError(const CellGroup &cell, const LibertyHeader &header)
{
  std::vector<TableTemplate> templates;
  try {
    writeCellGroup(cell, header, templates);
  } catch (const std::invalid_argument &error) {
    return error.what();
  }
  return "";
}

// Made-up register numbers with every table kind: CLK to Q delay, setup and
// hold on D (hold negative), and high and low pulse widths on CLK.
CellGroup flipFlop(const std::string &name, const std::vector<double> &clock_slews,
                   const std::vector<double> &data_slews)
{
  CellGroup cell;
  cell.name = name;
  cell.footprint = "sky130_fd_sc_hd__dfxtp";
  cell.area = 20.0;
  cell.ff = {"IQ", "IQ_N", "CLK", "D", ""};
  cell.pg_pins = {{"VGND", "primary_ground", "VNB"}, {"VPWR", "primary_power", "VPB"}};

  PinGroup clock = inputPin("CLK", 1.8e-15);
  clock.clock = true;
  TimingGroup pulse;
  pulse.related_pin = "CLK";
  pulse.timing_type = "min_pulse_width";
  std::vector<double> high, low;
  for (size_t i = 0; i < clock_slews.size(); i++) {
    high.push_back(150e-12 + 20e-12 * i);
    low.push_back(210e-12 + 25e-12 * i);
  }
  pulse.tables.emplace_back("rise_constraint", Table(clock_slews, {}, high));
  pulse.tables.emplace_back("fall_constraint", Table(clock_slews, {}, low));
  clock.timings.push_back(pulse);

  PinGroup data = inputPin("D", 1.7e-15);
  for (const char *type : {"setup_rising", "hold_rising"}) {
    TimingGroup check;
    check.related_pin = "CLK";
    check.timing_type = type;
    double base = check.timing_type == "setup_rising" ? 90e-12 : -40e-12;
    check.tables.emplace_back("rise_constraint", table(data_slews, clock_slews, base));
    check.tables.emplace_back("fall_constraint", table(data_slews, clock_slews, base + 30e-12));
    data.timings.push_back(check);
  }

  PinGroup output;
  output.name = "Q";
  output.direction = "output";
  output.function = "IQ";
  output.related_power_pin = "VPWR";
  output.related_ground_pin = "VGND";
  TimingGroup edge;
  edge.related_pin = "CLK";
  edge.timing_sense = "non_unate";
  edge.timing_type = "rising_edge";
  for (const char *kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    edge.tables.emplace_back(kind, table(axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8),
                                         280e-12));
  output.timings.push_back(edge);
  cell.pins = {clock, data, output};
  return cell;
}

// A set folder with a header and fragments written by the writer
class MergeTest : public ::testing::Test
{
protected:
  void SetUp() override
  {
    folder_ = fs::path(sourcePath("build/check/merge")) /
              ::testing::UnitTest::GetInstance()->current_test_info()->name();
    fs::remove_all(folder_);
    fs::create_directories(folder_ / corner);
    header_ = readLibertyHeaderFile(casePath("header_good.lib"));
    LibraryCorner library{corner, 1.8, 25.0, {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}}};
    std::ofstream(folder_ / "head.lib") << writeLibraryHead(header_, library);
    std::ofstream(folder_ / "pending") << "datapath:liberty:cell_d_1/tt_025C_1v80/present  "
                                          "failed at one point\n";
  }

  void writeFragment(const CellGroup &cell)
  {
    std::vector<TableTemplate> templates;
    std::string text = writeCellGroup(cell, header_, templates);
    std::ofstream(folder_ / corner / (cell.name + ".lib")) << text;
    writeTemplateFile((folder_ / corner / (cell.name + ".templates")).string(), templates);
  }

  MergeInput input(const std::vector<std::string> &cells) const
  {
    return MergeInput{"datapath", corner, (folder_ / "head.lib").string(),
                      (folder_ / corner).string(), cells, (folder_ / "pending").string()};
  }

  fs::path folder_;
  LibertyHeader header_;
};

std::string mergeMessage(const MergeInput &input)
{
  try {
    mergeLibrary(input);
  } catch (const MergeError &error) {
    return error.what();
  }
  return "";
}

// ---------------------------------------------------------------------------
// templates

TEST(Writer, TablesReferToCellTemplates)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<TableTemplate> templates;
  std::string text = writeCellGroup(inverter("cell_a_1", axis(5e-12, 1.5e-9, 9),
                                             axis(0.5e-15, 80e-15, 8)),
                                    header, templates);
  ASSERT_EQ(templates.size(), 1u);
  EXPECT_EQ(templates[0].name, "cell_a_1/delay_1");
  EXPECT_EQ(templates[0].size1(), 9u);
  EXPECT_EQ(templates[0].size2(), 8u);
  EXPECT_NE(text.find("cell_rise (\"cell_a_1/delay_1\")"), std::string::npos);
  EXPECT_NE(text.find("cell_footprint : \"sky130_fd_sc_hd__inv\";"), std::string::npos);
  EXPECT_NE(writeTableTemplate(templates[0]).find("index_1 (\"0.050000,"), std::string::npos);
}

// A 3 by 4 table whose values all differ reads back unchanged, so a
// transposed or mis-scaled writer fails here.
TEST(Writer, TableReadsBackInItsOwnOrientation)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<double> slews{10e-12, 40e-12, 90e-12};
  std::vector<double> loads{1e-15, 3e-15, 7e-15, 20e-15};
  CellGroup cell = inverter("cell_a_1", slews, loads);
  Table written(slews, loads, {11e-12, 12e-12, 14e-12, 17e-12,
                               21e-12, 23e-12, 26e-12, 30e-12,
                               35e-12, 38e-12, 42e-12, 49e-12});
  cell.pins[1].timings[0].tables[0].second = written;
  std::vector<TableTemplate> templates;
  std::string text = "library (l) {\n" + writeCellGroup(cell, header, templates) + "}\n";

  auto library = readLibertyText(text, "written.lib");
  const LibertyGroup *timing =
    library->findGroup("cell", "cell_a_1")->findGroup("pin", "Y")->findGroup("timing");
  ASSERT_EQ(timing->groups[0]->type, "cell_rise");
  Table read = readTable(*timing->groups[0], header.timeScale(), header.capacitanceScale(),
                         header.timeScale());
  ASSERT_EQ(read.index1().size(), 3u);
  ASSERT_EQ(read.index2().size(), 4u);
  for (size_t i = 0; i < 3; i++) {
    EXPECT_NEAR(read.index1()[i], slews[i], 1e-18);
    for (size_t j = 0; j < 4; j++) {
      EXPECT_NEAR(read.index2()[j], loads[j], 1e-21);
      EXPECT_NEAR(read.value(i, j), written.value(i, j), 1e-18) << i << ", " << j;
    }
  }
}

TEST_F(MergeTest, MixedGridsGetOneTemplateEach)
{
  std::vector<double> loads = axis(0.5e-15, 80e-15, 8);
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 9), loads));
  writeFragment(inverter("cell_b_1", axis(5e-12, 1.5e-9, 8), loads));
  writeFragment(inverter("cell_c_1", axis(5e-12, 1.5e-9, 9), loads));
  std::vector<double> other = axis(5e-12, 1.5e-9, 8);
  other[3] *= 1.1;
  writeFragment(inverter("cell_e_1", other, loads));

  MergeResult result = mergeLibrary(input({"cell_a_1", "cell_b_1", "cell_c_1", "cell_e_1"}));
  ASSERT_EQ(result.templates.size(), 3u);
  EXPECT_EQ(result.templates[0].name, "delay_template_9x8_1");
  EXPECT_EQ(result.templates[1].name, "delay_template_8x8_1");
  EXPECT_EQ(result.templates[2].name, "delay_template_8x8_2");
  EXPECT_EQ(result.default_max_transition, "15.000000");

  // Read back: each table's template has its sizes and index values
  auto library = readLibertyText(result.text, "merged.lib");
  std::map<std::string, std::pair<std::string, std::string>> grids;
  for (const LibertyGroup *group : library->groupsOfType("lu_table_template"))
    grids[group->names[0]] = {group->findAttribute("index_1")->values[0],
                              group->findAttribute("index_2")->values[0]};
  std::vector<std::string> expected{"delay_template_9x8_1", "delay_template_8x8_1",
                                    "delay_template_9x8_1", "delay_template_8x8_2"};
  auto cells = library->groupsOfType("cell");
  ASSERT_EQ(cells.size(), 4u);
  for (size_t i = 0; i < cells.size(); i++) {
    const LibertyGroup *timing = cells[i]->findGroup("pin", "Y")->findGroup("timing");
    for (const auto &table : timing->groups) {
      ASSERT_EQ(table->names[0], expected[i]) << cells[i]->names[0];
      EXPECT_EQ(table->findAttribute("index_1")->values[0], grids[expected[i]].first);
      EXPECT_EQ(table->findAttribute("index_2")->values[0], grids[expected[i]].second);
    }
  }
  EXPECT_NE(result.text.find("default_max_transition : 15.000000;"), std::string::npos);
  EXPECT_EQ(result.text.find("/delay_"), std::string::npos);
}

// The least last slew is taken in either cell order
TEST_F(MergeTest, DefaultMaxTransitionIsTheLeastLastSlew)
{
  std::vector<double> loads = axis(0.5e-15, 80e-15, 8);
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), loads));
  writeFragment(inverter("cell_b_1", axis(5e-12, 1.4e-9, 8), loads));
  EXPECT_EQ(mergeLibrary(input({"cell_a_1", "cell_b_1"})).default_max_transition, "14.000000");
  EXPECT_EQ(mergeLibrary(input({"cell_b_1", "cell_a_1"})).default_max_transition, "14.000000");
}

// ---------------------------------------------------------------------------
// registers

std::string between(const std::string &text, const std::string &from, const std::string &to)
{
  size_t start = text.find(from);
  size_t end = text.find(to, start);
  return start == std::string::npos || end == std::string::npos
           ? ""
           : text.substr(start, end - start);
}

TEST(Writer, RegisterGroups)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<TableTemplate> templates;
  std::string text = writeCellGroup(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12},
                                             {20e-12, 200e-12, 600e-12}),
                                    header, templates);

  size_t footprint = text.find("cell_footprint");
  size_t ff = text.find("    ff (\"IQ\",\"IQ_N\") {\n"
                        "      clocked_on : \"CLK\";\n"
                        "      next_state : \"D\";\n"
                        "    }\n");
  ASSERT_NE(ff, std::string::npos) << text;
  EXPECT_LT(footprint, ff);
  EXPECT_LT(ff, text.find("pg_pin ("));
  EXPECT_NE(between(text, "pin (\"CLK\")", "pin (\"D\")").find("clock : \"true\";"),
            std::string::npos);
  EXPECT_EQ(between(text, "pin (\"D\")", "pin (\"Q\")").find("clock"), std::string::npos);
  EXPECT_EQ(between(text, "pin (\"CLK\")", "pin (\"Q\")").find("timing_sense"),
            std::string::npos);
  EXPECT_NE(text.find("timing_sense : \"non_unate\";\n        timing_type : \"rising_edge\";"),
            std::string::npos);

  // A clear follows next_state in the ff group
  CellGroup cleared = flipFlop("cell_r_2", {10e-12, 100e-12}, {20e-12, 200e-12});
  cleared.ff.clear = "!RESET_B";
  std::vector<TableTemplate> cleared_templates;
  EXPECT_NE(writeCellGroup(cleared, header, cleared_templates)
              .find("      next_state : \"D\";\n      clear : \"!RESET_B\";\n    }\n"),
            std::string::npos);

  ASSERT_EQ(templates.size(), 3u);
  EXPECT_EQ(templates[0].name, "cell_r_1/pulse_1");
  EXPECT_EQ(templates[1].name, "cell_r_1/constraint_1");
  EXPECT_EQ(templates[2].name, "cell_r_1/delay_1");
  EXPECT_EQ(templates[0].variable_1, "related_pin_transition");
  EXPECT_EQ(templates[0].variable_2, "");
  EXPECT_EQ(templates[0].index_1, "0.100000, 1.000000, 5.000000");
  EXPECT_EQ(templates[0].size2(), 0u);
  EXPECT_EQ(templates[1].variable_1, "constrained_pin_transition");
  EXPECT_EQ(templates[1].variable_2, "related_pin_transition");
  EXPECT_EQ(templates[1].index_1, "0.200000, 2.000000, 6.000000");
  EXPECT_EQ(templates[1].index_2, "0.100000, 1.000000, 5.000000");
  EXPECT_EQ(writeTableTemplate(templates[0]),
            "  lu_table_template (\"cell_r_1/pulse_1\") {\n"
            "    variable_1 : related_pin_transition;\n"
            "    index_1 (\"0.100000, 1.000000, 5.000000\");\n"
            "  }\n");

  EXPECT_NE(text.find("        rise_constraint (\"cell_r_1/pulse_1\") {\n"
                      "          index_1 (\"0.100000, 1.000000, 5.000000\");\n"
                      "          values (\"1.500000, 1.700000, 1.900000\");\n"
                      "        }\n"),
            std::string::npos) << text;
  EXPECT_NE(text.find("\"-0.400000, -0.330000, -0.260000\""), std::string::npos) << text;
}

// Every new group reads back through the Liberty and table readers
TEST(Writer, RegisterTablesReadBack)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<double> clock_slews{10e-12, 100e-12, 500e-12};
  std::vector<double> data_slews{20e-12, 200e-12, 600e-12, 900e-12};
  CellGroup cell = flipFlop("cell_r_1", clock_slews, data_slews);
  std::vector<TableTemplate> templates;
  std::string text = "library (l) {\n" + writeCellGroup(cell, header, templates) + "}\n";
  auto library = readLibertyText(text, "written.lib");
  const LibertyGroup *group = library->findGroup("cell", "cell_r_1");
  double time = header.timeScale();

  const LibertyGroup *ff = group->findGroup("ff");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(ff->names, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(ff->findAttribute("clocked_on")->values[0], "CLK");

  const LibertyGroup *pulse = group->findGroup("pin", "CLK")->findGroup("timing");
  Table high = readTable(*pulse->findGroup("rise_constraint"), time, time, time);
  EXPECT_TRUE(high.index2().empty());
  ASSERT_EQ(high.values().size(), 3u);
  for (size_t i = 0; i < 3; i++) {
    EXPECT_NEAR(high.index1()[i], clock_slews[i], 1e-18);
    EXPECT_NEAR(high.value(i, 0), cell.pins[0].timings[0].tables[0].second.value(i, 0), 1e-18);
  }

  auto checks = group->findGroup("pin", "D")->groupsOfType("timing");
  ASSERT_EQ(checks.size(), 2u);
  EXPECT_EQ(checks[1]->findAttribute("timing_type")->values[0], "hold_rising");
  const Table &written = cell.pins[1].timings[1].tables[1].second;
  Table read = readTable(*checks[1]->findGroup("fall_constraint"), time, time, time);
  ASSERT_EQ(read.index1().size(), 4u);
  ASSERT_EQ(read.index2().size(), 3u);
  for (size_t i = 0; i < 4; i++)
    for (size_t j = 0; j < 3; j++) {
      EXPECT_NEAR(read.index1()[i], data_slews[i], 1e-18);
      EXPECT_NEAR(read.index2()[j], clock_slews[j], 1e-18);
      EXPECT_NEAR(read.value(i, j), written.value(i, j), 1e-18) << i << ", " << j;
    }
}

TEST(Writer, BadRegisterGroupsThrow)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<double> slews{10e-12, 100e-12, 500e-12};
  auto message = [&](const CellGroup &cell) { return writerError(cell, header); };
  EXPECT_EQ(message(flipFlop("cell_r_1", slews, slews)), "");

  CellGroup cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[2].clock = true;
  EXPECT_NE(message(cell).find("pin Q is a clock but no input"), std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.ff.next_state = "";
  EXPECT_NE(message(cell).find("ff IQ needs"), std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[1].timings[0].timing_type = "recovery_rising";
  EXPECT_NE(message(cell).find("timing_type 'recovery_rising'"), std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[0].timings[0].tables[0].second = table(slews, slews, 150e-12);
  EXPECT_NE(message(cell).find("rise_constraint of a pulse table needs one axis"),
            std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[1].timings[0].tables[1].second = Table(slews, {}, {1e-10, 2e-10, 3e-10});
  EXPECT_NE(message(cell).find("fall_constraint of a constraint table needs two axes"),
            std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[1].timings[0].tables[0].first = "cell_rise";
  EXPECT_NE(message(cell).find("setup_rising timing holds no cell_rise"), std::string::npos);

  cell = flipFlop("cell_r_1", slews, slews);
  cell.pins[2].timings[0].tables[0].first = "rise_constraint";
  EXPECT_NE(message(cell).find("rising_edge timing holds no rise_constraint"),
            std::string::npos);
}

// A clock that claims a slower transition than its constraint and pulse
// tables reach is refused, just past the last point; at the last point it
// is written.
TEST(Writer, ClockMaxTransitionWithinItsConstraintTables)
{
  LibertyHeader header = readLibertyHeaderFile(casePath("header_good.lib"));
  std::vector<double> clock{20e-12, 50e-12, 150e-12, 2.68e-9};
  std::vector<double> data{5e-12, 50e-12, 2.68e-9};
  auto message = [&](const CellGroup &cell) { return writerError(cell, header); };
  CellGroup cell = flipFlop("cell_r_1", clock, data);
  cell.pins[0].max_transition = 2.68e-9;
  cell.pins[1].max_transition = 2.68e-9;
  EXPECT_EQ(message(cell), "");

  cell.pins[0].max_transition = 2.6801e-9;
  std::string refused = message(cell);
  EXPECT_NE(refused.find("min_pulse_width rise_constraint ends at a related_pin_transition "
                         "of 2680.00 ps, short of CLK's max_transition"),
            std::string::npos)
    << refused;

  // Setup and hold alone short of it: the pulse table reaches, they do not
  cell = flipFlop("cell_r_1", clock, data);
  cell.pins[0].max_transition = 1.5e-9;
  for (TimingGroup &check : cell.pins[1].timings)
    for (auto &[kind, values] : check.tables)
      values = table(data, {20e-12, 50e-12, 150e-12}, 90e-12);
  refused = message(cell);
  EXPECT_NE(refused.find("pin D setup_rising rise_constraint ends at a "
                         "related_pin_transition of 150.00 ps"),
            std::string::npos)
    << refused;
}

// Constraint and pulse grids end below the delay grid's last slew, and
// still leave default_max_transition alone in either cell order.
TEST_F(MergeTest, RegisterFragmentMerges)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  writeFragment(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12}, {20e-12, 200e-12, 600e-12}));
  writeFragment(flipFlop("cell_s_1", {10e-12, 100e-12, 400e-12}, {20e-12, 200e-12, 600e-12}));

  MergeResult result = mergeLibrary(input({"cell_a_1", "cell_r_1", "cell_s_1"}));
  std::vector<std::string> names;
  for (const TableTemplate &grid : result.templates)
    names.push_back(grid.name);
  EXPECT_EQ(names, (std::vector<std::string>{"delay_template_8x8_1", "pulse_template_3_1",
                                             "constraint_template_3x3_1", "pulse_template_3_2",
                                             "constraint_template_3x3_2"}));
  EXPECT_EQ(result.default_max_transition, "15.000000");
  EXPECT_EQ(mergeLibrary(input({"cell_s_1", "cell_r_1", "cell_a_1"})).default_max_transition,
            "15.000000");

  auto library = readLibertyText(result.text, "merged.lib");
  const LibertyGroup *constraint = library->findGroup("lu_table_template",
                                                      "constraint_template_3x3_1");
  ASSERT_NE(constraint, nullptr);
  EXPECT_EQ(constraint->findAttribute("variable_1")->values[0], "constrained_pin_transition");
  EXPECT_EQ(constraint->findAttribute("variable_2")->values[0], "related_pin_transition");
  const LibertyGroup *setup =
    library->findGroup("cell", "cell_s_1")->findGroup("pin", "D")->findGroup("timing");
  EXPECT_EQ(setup->findGroup("rise_constraint")->names[0], "constraint_template_3x3_2");
  EXPECT_EQ(result.text.find("cell_r_1/"), std::string::npos);
}

// A register fragment alone has a delay grid of its own
TEST_F(MergeTest, RegisterAloneHasItsOwnDefaultMaxTransition)
{
  writeFragment(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12}, {20e-12, 200e-12, 600e-12}));
  MergeResult result = mergeLibrary(input({"cell_r_1"}));
  EXPECT_EQ(result.default_max_transition, "15.000000");
  ASSERT_EQ(result.templates.size(), 3u);
  EXPECT_EQ(result.templates[2].name, "delay_template_8x8_1");
}

TEST_F(MergeTest, OneAxisTemplateReadsBack)
{
  writeFragment(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12}, {20e-12, 200e-12, 600e-12}));
  std::vector<TableTemplate> local =
    readTemplateFile((folder_ / corner / "cell_r_1.templates").string());
  ASSERT_EQ(local.size(), 3u);
  EXPECT_EQ(local[0].name, "cell_r_1/pulse_1");
  EXPECT_EQ(local[0].kind, "pulse");
  EXPECT_EQ(local[0].variable_2, "");
  EXPECT_EQ(local[0].index_2, "");
  EXPECT_EQ(local[1].kind, "constraint");

  MergeResult result = mergeLibrary(input({"cell_r_1"}));
  auto library = readLibertyText(result.text, "merged.lib");
  const LibertyGroup *pulse = library->findGroup("lu_table_template", "pulse_template_3_1");
  ASSERT_NE(pulse, nullptr);
  EXPECT_EQ(pulse->findAttribute("variable_1")->values[0], "related_pin_transition");
  EXPECT_EQ(pulse->findAttribute("variable_2"), nullptr);
  EXPECT_EQ(pulse->findAttribute("index_2"), nullptr);
  EXPECT_EQ(pulse->findAttribute("index_1")->values[0], "0.100000, 1.000000, 5.000000");
  const LibertyGroup *timing =
    library->findGroup("cell", "cell_r_1")->findGroup("pin", "CLK")->findGroup("timing");
  for (const char *kind : {"rise_constraint", "fall_constraint"}) {
    const LibertyGroup *table = timing->findGroup(kind);
    EXPECT_EQ(table->names[0], "pulse_template_3_1");
    EXPECT_EQ(table->findAttribute("index_2"), nullptr);
  }
}

TEST_F(MergeTest, GarbledOneAxisTemplateFails)
{
  writeFragment(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12}, {20e-12, 200e-12, 600e-12}));
  std::string path = (folder_ / corner / "cell_r_1.templates").string();
  std::vector<TableTemplate> good = readTemplateFile(path);

  std::vector<TableTemplate> templates = good;
  templates[0].variable_2 = "related_pin_transition";
  writeTemplateFile(path, templates);
  std::string message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("cell_r_1/pulse_1 has only one of variable_2 and index_2"),
            std::string::npos) << message;

  templates = good;
  templates[1].index_2 = "";
  writeTemplateFile(path, templates);
  message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("cell_r_1/constraint_1 has only one of variable_2 and index_2"),
            std::string::npos) << message;

  templates = good;
  templates[0].index_1 = "0.100000, 1.0x, 5.000000";
  writeTemplateFile(path, templates);
  message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("' 1.0x', which is no number"), std::string::npos) << message;

  templates = good;
  templates[0].variable_1 = "";
  writeTemplateFile(path, templates);
  message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("has an empty field"), std::string::npos) << message;
}

// A pulse table that gains an index_2 no longer fits its one-axis template,
// and one whose index_1 moves fails as a two-axis table does.
TEST_F(MergeTest, TableOffItsOneAxisTemplateFails)
{
  writeFragment(flipFlop("cell_r_1", {10e-12, 100e-12, 500e-12}, {20e-12, 200e-12, 600e-12}));
  fs::path fragment = folder_ / corner / "cell_r_1.lib";
  std::stringstream text;
  text << std::ifstream(fragment).rdbuf();
  std::string pulse_index = "index_1 (\"0.100000, 1.000000, 5.000000\");\n          values";
  ASSERT_NE(text.str().find(pulse_index), std::string::npos);

  std::string edited = text.str();
  edited.replace(edited.find(pulse_index), pulse_index.size(),
                 "index_1 (\"0.100000, 1.000000, 5.000000\");\n"
                 "          index_2 (\"0.100000\");\n          values");
  std::ofstream(fragment) << edited;
  std::string message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("index_2 differs from template pulse_template_3_1"), std::string::npos)
    << message;

  edited = text.str();
  edited.replace(edited.find(pulse_index), pulse_index.size(),
                 "index_1 (\"0.100000, 1.100000, 5.000000\");\n          values");
  std::ofstream(fragment) << edited;
  message = mergeMessage(input({"cell_r_1"}));
  EXPECT_NE(message.find("index_1 differs from template pulse_template_3_1"), std::string::npos)
    << message;
}

// Kit names and all four supply pins, so that the tools see a complete
// library
CellGroup withKitSupplies(CellGroup cell, const std::string &name)
{
  cell.name = name;
  cell.footprint = cellFootprint(name);
  cell.pg_pins = {{"VGND", "primary_ground", "VNB"},
                  {"VNB", "pwell", ""},
                  {"VPB", "nwell", ""},
                  {"VPWR", "primary_power", "VPB"}};
  return cell;
}

std::string readWhole(const fs::path &path)
{
  std::stringstream text;
  text << std::ifstream(path).rdbuf();
  return text.str();
}

// OpenSTA, Yosys and ABC each read a merged library of an inverter, a
// buffer, a NAND and the register, with made-up numbers under the kit's
// header, and print no warning. OpenSTA numbers its warnings (Warning 1297:),
// so its log is searched for the bare word. ABC needs three combinational
// cell classes, and it skips the register.
TEST_F(MergeTest, RegisterLibraryReadsInTools)
{
  header_ = readLibertyHeaderFile(kitLibertyPath());
  LibraryCorner library{corner, 1.8, 25.0,
                        {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}}};
  std::ofstream(folder_ / "head.lib") << writeLibraryHead(header_, library);

  std::vector<double> slews = axis(5e-12, 1.5e-9, 8);
  std::vector<double> loads = axis(0.5e-15, 80e-15, 8);
  CellGroup inverter_1 = withKitSupplies(inverter("", slews, loads), "sky130_fd_sc_hd__inv_1");
  writeFragment(inverter_1);

  CellGroup buffer = withKitSupplies(inverter("", slews, loads), "sky130_fd_sc_hd__buf_1");
  buffer.area = 3.75;
  buffer.pins[1].name = "X";
  buffer.pins[1].function = "(A)";
  buffer.pins[1].timings[0].timing_sense = "positive_unate";
  writeFragment(buffer);

  CellGroup nand = withKitSupplies(inverter("", slews, loads), "sky130_fd_sc_hd__nand2_1");
  nand.area = 3.75;
  nand.pins.insert(nand.pins.begin() + 1, inputPin("B", 2.2e-15));
  nand.pins[2].function = "(!(A&B))";
  nand.pins[2].timings.push_back(nand.pins[2].timings[0]);
  nand.pins[2].timings[1].related_pin = "B";
  writeFragment(nand);

  writeFragment(withKitSupplies(flipFlop("", {10e-12, 100e-12, 500e-12},
                                         {20e-12, 200e-12, 600e-12}),
                                "sky130_fd_sc_hd__dfxtp_1"));
  MergeResult result = mergeLibrary(
    input({"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
           "sky130_fd_sc_hd__dfxtp_1"}));
  std::string path = (folder_ / "register_library.lib").string();
  std::ofstream(path) << result.text;
  ASSERT_NE(result.text.find("pulse_template_3_1"), std::string::npos);

  // OpenSTA
  std::ofstream(folder_ / "read.tcl")
    << "read_liberty " << path << "\n"
    << "puts \"cells [llength [get_lib_cells */*]]\"\n";
  std::string sta_log = (folder_ / "sta.log").string();
  ChildResult sta = runChild({"sta", "-no_init", "-no_splash", "-exit",
                              (folder_ / "read.tcl").string()}, {}, sta_log, 60.0);
  std::string text = readWhole(sta_log);
  EXPECT_TRUE(sta.passed()) << sta.describe();
  EXPECT_FALSE(std::regex_search(text, std::regex("warning|error", std::regex::icase)))
    << text;
  EXPECT_NE(text.find("cells 4\n"), std::string::npos) << text;

  // Yosys
  std::string yosys_log = (folder_ / "yosys.log").string();
  ChildResult yosys = runChild({"yosys", "-p", "read_liberty -lib " + path}, {}, yosys_log,
                               60.0);
  text = readWhole(yosys_log);
  EXPECT_TRUE(yosys.passed()) << yosys.describe();
  EXPECT_FALSE(findYosysProblem(text, 1)) << text;
  EXPECT_NE(text.find("Imported 4 cell types"), std::string::npos) << text;

  // ABC
  std::string abc_log = (folder_ / "abc.log").string();
  ChildResult abc = runChild({"yosys-abc", "-c", "read_lib " + path}, {}, abc_log, 60.0);
  text = readWhole(abc_log);
  EXPECT_TRUE(abc.passed()) << abc.describe();
  EXPECT_EQ(checkAbcRead(text, path, abc_log, 1), 3) << text;
  EXPECT_EQ(text.find("cannot"), std::string::npos) << text;
  EXPECT_NE(text.find("(1 skipped: 1 seq;"), std::string::npos) << text;
}

// ---------------------------------------------------------------------------
// cells left out and bad input

TEST_F(MergeTest, FailedCellLeftOutOnlyWhenPending)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  std::ofstream(folder_ / corner / "cell_d_1.fail") << "cell_d_1 tt_025C_1v80: point\n";
  std::ofstream(folder_ / corner / "cell_f_1.fail") << "cell_f_1 tt_025C_1v80: point\n";

  MergeResult result = mergeLibrary(input({"cell_a_1", "cell_d_1"}));
  EXPECT_EQ(result.written, std::vector<std::string>{"cell_a_1"});
  EXPECT_EQ(result.left_out, std::vector<std::string>{"cell_d_1"});
  EXPECT_EQ(result.text.find("cell_d_1"), std::string::npos);

  std::string message = mergeMessage(input({"cell_a_1", "cell_f_1"}));
  EXPECT_NE(message.find("datapath:liberty:cell_f_1/tt_025C_1v80/present"), std::string::npos)
    << message;
}

// An arc that a job left out needs its own row, by exact key
TEST_F(MergeTest, OmittedArcNeedsItsPendingRow)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  std::ofstream(folder_ / corner / "cell_a_1.omitted")
    << "hold_rising hold_rising rise_constraint misses by 3.4 ps\n";
  std::string message = mergeMessage(input({"cell_a_1"}));
  EXPECT_NE(message.find("acvex:omitted:cell_a_1/tt_025C_1v80/hold_rising"), std::string::npos)
    << message;

  std::ofstream(folder_ / "pending", std::ios::app)
    << "acvex:omitted:cell_a_1/tt_025C_1v80/setup_rising  another arc\n";
  EXPECT_NE(mergeMessage(input({"cell_a_1"})), "");
  std::ofstream(folder_ / "pending", std::ios::app)
    << "acvex:omitted:cell_a_1/tt_025C_1v80/hold_rising  misses by 3.4 ps\n";
  MergeResult result = mergeLibrary(input({"cell_a_1"}));
  EXPECT_EQ(result.omitted, std::vector<std::string>{"cell_a_1/hold_rising"});

  std::ofstream(folder_ / corner / "cell_a_1.omitted") << "\n";
  EXPECT_NE(mergeMessage(input({"cell_a_1"})).find("names no arc"), std::string::npos);
}

TEST_F(MergeTest, MissingFragmentFails)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  std::string message = mergeMessage(input({"cell_a_1", "cell_g_1"}));
  EXPECT_NE(message.find("no fragment or failure record for cell_g_1"), std::string::npos)
    << message;
}

TEST_F(MergeTest, OnlyFailedCellsFail)
{
  std::ofstream(folder_ / corner / "cell_d_1.fail") << "cell_d_1 tt_025C_1v80: point\n";
  EXPECT_NE(mergeMessage(input({"cell_d_1"})).find("would hold no cell"), std::string::npos);
}

TEST_F(MergeTest, GarbledTemplateFileFails)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  fs::copy_file(casePath("merge_garbled.templates"), folder_ / corner / "cell_a_1.templates",
                fs::copy_options::overwrite_existing);
  std::string message = mergeMessage(input({"cell_a_1"}));
  EXPECT_NE(message.find("'0.005x'"), std::string::npos) << message;

  fs::remove(folder_ / corner / "cell_a_1.templates");
  message = mergeMessage(input({"cell_a_1"}));
  EXPECT_NE(message.find("cannot read templates"), std::string::npos) << message;
}

// A table whose own index is not its template's would crash ABC's reader
TEST_F(MergeTest, TableOffItsTemplateGridFails)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  fs::path fragment = folder_ / corner / "cell_a_1.lib";
  std::stringstream text;
  text << std::ifstream(fragment).rdbuf();
  std::string edited = std::regex_replace(text.str(), std::regex("index_1 \\(\"0\\.050000, "),
                                          "index_1 (\"0.060000, ", std::regex_constants::format_first_only);
  ASSERT_NE(edited, text.str());
  std::ofstream(fragment) << edited;
  std::string message = mergeMessage(input({"cell_a_1"}));
  EXPECT_NE(message.find("index_1 differs from template delay_template_8x8_1"),
            std::string::npos) << message;
}

TEST_F(MergeTest, UnusedTemplateFails)
{
  writeFragment(inverter("cell_a_1", axis(5e-12, 1.5e-9, 8), axis(0.5e-15, 80e-15, 8)));
  std::vector<TableTemplate> templates =
    readTemplateFile((folder_ / corner / "cell_a_1.templates").string());
  templates.push_back(templates[0]);
  templates.back().name = "cell_a_1/delay_2";
  templates.back().index_1 = "0.001000, 0.002000";
  writeTemplateFile((folder_ / corner / "cell_a_1.templates").string(), templates);
  std::string message = mergeMessage(input({"cell_a_1"}));
  EXPECT_NE(message.find("cell_a_1/delay_2 is used by no table"), std::string::npos) << message;
}

TEST(Pending, LeavesOutByExactKey)
{
  std::string pending = casePath("pending_good.txt");
  EXPECT_FALSE(pendingLeavesOut(pending, "datapath", "sky130_fd_sc_hd__inv_1", corner));
  EXPECT_THROW(pendingLeavesOut(casePath("no_such_pending"), "datapath", "x", corner),
               MergeError);
}

} // namespace
} // namespace acvex
