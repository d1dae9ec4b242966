// ============================================================================
// merge.cc  library of a set from header and fragments
// ============================================================================

#include "liberty/merge.h"

#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "liberty/reader.h"

namespace acvex {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string readText(const std::string &path, const char *what)
{
  std::ifstream in(path);
  if (!in)
    throw MergeError(path + ": cannot read " + what);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string quoted(const std::string &text)
{
  return "(\"" + text + "\")";
}

// Last entry of an index as written
std::string lastEntry(const std::string &index)
{
  size_t comma = index.rfind(',');
  std::string entry = comma == std::string::npos ? index : index.substr(comma + 1);
  size_t first = entry.find_first_not_of(' ');
  return first == std::string::npos ? "" : entry.substr(first);
}

// Every table refers to a template of the same grid, and every template is
// used. A template without variable_2 and index_2 has one axis, and its
// tables must then have no index_2 either.
void checkTemplates(const LibertyGroup &library, const std::string &where)
{
  std::map<std::string, const LibertyGroup *> templates;
  for (const LibertyGroup *group : library.groupsOfType("lu_table_template")) {
    if (group->names.size() != 1)
      throw MergeError(where + ":" + std::to_string(group->line) +
                       ": lu_table_template needs one name");
    if (!templates.emplace(group->names[0], group).second)
      throw MergeError(where + ":" + std::to_string(group->line) + ": template " +
                       group->names[0] + " is written twice");
    if (group->value("index_1").empty())
      throw MergeError(where + ":" + std::to_string(group->line) + ": template " +
                       group->names[0] + " has no index_1");
    if (group->value("variable_2").empty() != group->value("index_2").empty())
      throw MergeError(where + ":" + std::to_string(group->line) + ": template " +
                       group->names[0] + " has only one of variable_2 and index_2");
  }

  std::set<std::string> used;
  std::function<void(const LibertyGroup &)> visit = [&](const LibertyGroup &group) {
    for (const auto &child : group.groups) {
      if (child->type == "lu_table_template")
        continue;
      if (child->findAttribute("values")) {
        std::string name = child->names.empty() ? "" : child->names[0];
        auto found = templates.find(name);
        std::string line = where + ":" + std::to_string(child->line) + ": ";
        if (found == templates.end())
          throw MergeError(line + child->type + " refers to template '" + name +
                           "', which the library does not hold");
        for (const char *index : {"index_1", "index_2"})
          if (child->value(index) != found->second->value(index))
            throw MergeError(line + child->type + " " + index +
                             " differs from template " + name);
        used.insert(name);
      }
      visit(*child);
    }
  };
  visit(library);
  for (const auto &[name, group] : templates)
    if (!used.count(name))
      throw MergeError(where + ":" + std::to_string(group->line) + ": template " + name +
                       " is used by no table");
}

} // namespace

// ---------------------------------------------------------------------------
// Template files

void writeTemplateFile(const std::string &path, const std::vector<TableTemplate> &templates)
{
  json list = json::array();
  for (const TableTemplate &grid : templates)
    list.push_back({{"name", grid.name},
                    {"kind", grid.kind},
                    {"variable_1", grid.variable_1},
                    {"variable_2", grid.variable_2},
                    {"index_1", grid.index_1},
                    {"index_2", grid.index_2}});
  std::ofstream out(path);
  out << json{{"templates", list}}.dump(2) << '\n';
  if (!out)
    throw MergeError(path + ": cannot write templates");
}

std::vector<TableTemplate> readTemplateFile(const std::string &path)
{
  std::string text = readText(path, "templates");
  std::vector<TableTemplate> templates;
  try {
    json document = json::parse(text);
    for (const json &entry : document.at("templates")) {
      TableTemplate grid;
      grid.name = entry.at("name").get<std::string>();
      grid.kind = entry.at("kind").get<std::string>();
      grid.variable_1 = entry.at("variable_1").get<std::string>();
      grid.variable_2 = entry.at("variable_2").get<std::string>();
      grid.index_1 = entry.at("index_1").get<std::string>();
      grid.index_2 = entry.at("index_2").get<std::string>();
      for (const std::string *index : {&grid.index_1, &grid.index_2}) {
        std::stringstream entries(*index);
        std::string word;
        double value = 0.0;
        while (std::getline(entries, word, ','))
          if (!parseLibertyNumber(word, value))
            throw MergeError(path + ": template " + grid.name + " index '" + *index +
                             "' holds '" + word + "', which is no number");
      }
      if (grid.name.empty() || grid.kind.empty() || grid.variable_1.empty() ||
          grid.index_1.empty())
        throw MergeError(path + ": template '" + grid.name + "' has an empty field");
      if (grid.variable_2.empty() != grid.index_2.empty())
        throw MergeError(path + ": template " + grid.name +
                         " has only one of variable_2 and index_2");
      templates.push_back(grid);
    }
  } catch (const json::exception &error) {
    throw MergeError(path + ": " + error.what());
  }
  if (templates.empty())
    throw MergeError(path + ": no template");
  return templates;
}

// ---------------------------------------------------------------------------
// Pending rows

bool pendingLeavesOut(const std::string &pending, const std::string &set,
                      const std::string &cell, const std::string &corner)
{
  return pendingHasRow(pending, set + ":liberty:" + cell + "/" + corner + "/present");
}

bool pendingHasRow(const std::string &pending, const std::string &key)
{
  std::ifstream in(pending);
  if (!in)
    throw MergeError(pending + ": cannot read the pending list");
  std::string line;
  while (std::getline(in, line)) {
    std::stringstream words(line);
    std::string first;
    words >> first;
    if (first == key)
      return true;
  }
  return false;
}

// ---------------------------------------------------------------------------
// Merge

MergeResult mergeLibrary(const MergeInput &input)
{
  MergeResult result;
  std::string head = readText(input.head, "library header");
  if (head.find("library (") == std::string::npos)
    throw MergeError(input.head + ": no library group opens here");

  std::string cells;
  std::map<std::pair<std::string, std::pair<size_t, size_t>>, int> sizes_seen;
  for (const std::string &cell : input.cells) {
    fs::path fragment = fs::path(input.fragments) / (cell + ".lib");
    fs::path failure = fs::path(input.fragments) / (cell + ".fail");
    fs::path grids = fs::path(input.fragments) / (cell + ".templates");

    if (!fs::exists(fragment)) {
      if (!fs::exists(failure))
        throw MergeError(fragment.string() + ": no fragment or failure record for " + cell +
                         " at " + input.corner);
      if (!pendingLeavesOut(input.pending, input.set, cell, input.corner))
        throw MergeError(cell + " failed at " + input.corner + " (" +
                         readText(failure.string(), "failure record") +
                         ") and signoff/pending has no row " + input.set + ":liberty:" +
                         cell + "/" + input.corner + "/present");
      result.left_out.push_back(cell);
      continue;
    }

    // Arcs left out of the fragment, each listed by name
    fs::path omitted = fs::path(input.fragments) / (cell + ".omitted");
    if (fs::exists(omitted)) {
      std::stringstream lines(readText(omitted.string(), "omitted arcs"));
      std::string line;
      while (std::getline(lines, line)) {
        std::string arc = line.substr(0, line.find(' '));
        if (arc.empty())
          throw MergeError(omitted.string() + ": a line names no arc");
        std::string key = "acvex:omitted:" + cell + "/" + input.corner + "/" + arc;
        if (!pendingHasRow(input.pending, key))
          throw MergeError(cell + " at " + input.corner + " left out " + line +
                           ", and signoff/pending has no row " + key);
        result.omitted.push_back(cell + "/" + arc);
      }
    }

    // Library-wide names for the fragment's own templates
    std::string text = readText(fragment.string(), "fragment");
    for (const TableTemplate &local : readTemplateFile(grids.string())) {
      const TableTemplate *shared = nullptr;
      for (const TableTemplate &known : result.templates)
        if (known.sameGrid(local))
          shared = &known;
      if (!shared) {
        TableTemplate named = local;
        int &count = sizes_seen[{local.kind, {local.size1(), local.size2()}}];
        std::string sizes = std::to_string(local.size1());
        if (local.size2())
          sizes += "x" + std::to_string(local.size2());
        named.name = local.kind + "_template_" + sizes + "_" + std::to_string(++count);
        result.templates.push_back(named);
        shared = &result.templates.back();
      }

      std::string from = quoted(local.name);
      std::string to = quoted(shared->name);
      size_t replaced = 0;
      for (size_t at = text.find(from); at != std::string::npos;
           at = text.find(from, at + to.size())) {
        text.replace(at, from.size(), to);
        replaced++;
      }
      if (!replaced)
        throw MergeError(grids.string() + ": template " + local.name +
                         " is used by no table of " + fragment.string());
    }
    cells += text;
    result.written.push_back(cell);
  }
  if (result.written.empty())
    throw MergeError("library " + input.set + " at " + input.corner + " would hold no cell");

  // Least last slew of the grids, the range every table covers
  double least = 0.0;
  for (const TableTemplate &grid : result.templates) {
    if (grid.variable_1 != "input_net_transition")
      continue;
    std::string entry = lastEntry(grid.index_1);
    double value = 0.0;
    parseLibertyNumber(entry, value);
    if (result.default_max_transition.empty() || value < least) {
      least = value;
      result.default_max_transition = entry;
    }
  }
  if (result.default_max_transition.empty())
    throw MergeError("library " + input.set + " at " + input.corner +
                     " has no table over input_net_transition");

  std::string templates;
  for (const TableTemplate &grid : result.templates)
    templates += writeTableTemplate(grid);
  result.text = head + "  default_max_transition : " + result.default_max_transition +
                ";\n" + templates + cells + "}\n";

  std::string where = input.set + "/" + input.corner + ".lib";
  try {
    checkTemplates(*readLibertyText(result.text, where), where);
  } catch (const LibertyError &error) {
    throw MergeError(std::string("merged library does not read back: ") + error.what());
  }
  return result;
}

} // namespace acvex
