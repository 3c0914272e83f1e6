// fira import: a Magic standard-cell layout of sky130A -> symbolic cell (fira/symbolic.h).
//
//   fira::import::Options o; o.rules = "rules/hd272.tbl";
//   fira::symbolic::Cell c = fira::import::import_cell("cells/hd272/lat_p_x1.mag", o);
//
// The layout is flattened (subcells with their transforms), its conducting shapes joined into nets
// (diffusion, poly, li1, met1, met2 through their contacts; wells through taps), transistors found as
// gate paint (scnmos, scpmoshvt, nmos, pmos, ...) crossed by diffusion, and labels attached to nets.
// Rule values come from the traced table; the rules used are first checked against their trace in
// the tech file. Every problem is a fira::Error "file:line: cause".
#pragma once
#include <string>
#include <vector>

#include "fira/symbolic.h"

namespace fira::import {

struct Options {
  std::string rules;          // rule table (required)
  std::string tech;           // tech file for the trace check; "" = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
  bool check_trace = true;    // verify the rules the importer uses against the tech file
  std::string template_path;  // row template for pin tracks; "" = <rules dir>/../templates/<library>.tpl if present
};

// Import one cell. Warnings (e.g. an nfet narrower than diff/tap.2@sc) go to *warnings if given.
symbolic::Cell import_cell(const std::string& mag, const Options& o, std::vector<std::string>* warnings = nullptr);

// The rule names the importer reads from the table (each must be a key of the table and match its trace).
const std::vector<std::string>& rules_used();

// Check that each rule of `names` in the table holds the value its traced tech-file statement states.
// Throws fira::Error "<table>:<line>: <rule>: <cause>" for the first that does not (or is missing).
void check_trace(const std::string& table, const std::string& tech, const std::vector<std::string>& names);

}  // namespace fira::import
