# ============================================================================
# Makefile  acvex build, characterisation and library merge
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT        := sky130_fd_sc_hd
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/$(KIT)/spice/$(KIT).spice
BUILD      := build
ACVEX      := $(BUILD)/cmake/acvex
LAUNCH     ?=
JOBS       ?= $(shell nproc)

# Jobs run on every core unless the command line sets -j
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

# ----------------------------------------------------------------------------
# library sets

# The default corner list is the CI sample, the datapath set at nominal and
# at 1.40 V. The 25 C ladder is built with DATAPATH_CORNERS="$(LADDER_025C)"
# (build/corners.mk, make probe) and DATAPATH_SIGNOFF=datapath_ladder.
# DATAPATH_SIGNOFF names the signoff configuration whose pending rows may
# leave a failed cell out.
DATAPATH_CELLS   := inv_1 buf_1 nand2_1 nor2_1 xor2_1 xnor2_1 maj3_1 a21oi_1 o21ai_0 dfxtp_1
DATAPATH_CORNERS ?= tt_025C_1v80 tt_025C_1v40
REGISTER_CELLS   := dfxtp_1
DATAPATH_SIGNOFF ?= datapath

# Temperature field of a corner name (025C), and the corners at it
temp_of     = $(word 2,$(subst _, ,$(1)))
corners_at  = $(subst $(space),$(comma),$(strip $(foreach c,$(DATAPATH_CORNERS),$(if $(filter $(1),$(call temp_of,$(c))),$(c)))))
empty       :=
space       := $(empty) $(empty)
comma       := ,
DATAPATH_TEMPS := $(sort $(foreach c,$(DATAPATH_CORNERS),$(call temp_of,$(c))))

# Run folder of a cell at a corner: a register has one job a corner, so
# that its constraint searches run side by side.
job_of = $(if $(filter $(1),$(REGISTER_CELLS)),$(1).$(2),$(1).$(call temp_of,$(2)))

.PHONY: all program build unit check test datapath samples runstats clean-lib
# Main job of the default sample: build, characterise, merge, map and traces.
# The tests compile last, beside the longest job.
all: datapath map traces-ci build

# ----------------------------------------------------------------------------
# program and unit tests

# The program first, so that the jobs can start while the tests compile
program:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake --target acvex

build: program
	cmake --build $(BUILD)/cmake

$(ACVEX): program

unit: build
	cd $(BUILD)/cmake && ctest -L unit --output-on-failure -j $(JOBS)

# Flow checks on the written libraries
# The plain-deck check of the noise floor's hold search reads the
# tt_025C_1v40 job, which only a corner list that holds it builds
FLOW_EXCLUDE := $(if $(filter tt_025C_1v40,$(DATAPATH_CORNERS)),,-E LowSupplyHand)
check: datapath build
	$(MAKE) offgrid probe-ci
	cd $(BUILD)/cmake && ctest -L flow $(FLOW_EXCLUDE) --output-on-failure -j $(JOBS)

test: unit check

# ----------------------------------------------------------------------------
# kit header and run-time netlists

$(BUILD)/kit/header.json: | program
	mkdir -p $(dir $@)
	$(ACVEX) libhead --kit $(KIT) --out $@

# One subckt per file, cut from the kit's SPICE, so that the characteriser
# and signoff include the same text.
$(BUILD)/netlist/$(KIT)__%.spice: $(KIT_SPICE)
	mkdir -p $(dir $@)
	awk '/^\.subckt $(KIT)__$* /,/^\.ends/' $< > $@.part
	grep -q '^\.ends' $@.part || { echo "no subckt $(KIT)__$* in $<" >&2; rm -f $@.part; exit 1; }
	mv $@.part $@

$(BUILD)/lib/head/%.lib: $(BUILD)/kit/header.json
	mkdir -p $(dir $@)
	$(ACVEX) libhead --header $< --corner $* --out $@

# ----------------------------------------------------------------------------
# characterisation jobs: one cell at one temperature

# A job reruns when the characteriser's sources change, not only its inputs.
CHAR_SOURCES := $(wildcard src/char/* src/spice/* src/liberty/*)

# K_ESTIMATES names a corner,k file (make probe writes build/probe/k.csv)
# whose k gives each corner's first chain window; a job on a low corner
# alone needs it, because its chain starts from k = 1 otherwise.
K_ESTIMATES ?=
k_option = $(if $(K_ESTIMATES),--k-estimates $(K_ESTIMATES))

define job_rule
$(BUILD)/run/$(1).$(2)/summary.json: cells/$(1).lib decks/cell.sp decks/chain.sp $(BUILD)/kit/header.json \
    $(BUILD)/netlist/$(KIT)__$(1).spice $(BUILD)/netlist/$(KIT)__inv_1.spice $(CHAR_SOURCES) | program
	rm -rf $(BUILD)/run/$(1).$(2)
	mkdir -p $(BUILD)/run/$(1).$(2)
	$(LAUNCH) $(ACVEX) char --cell cells/$(1).lib --chain-cell cells/inv_1.lib \
	  --header $(BUILD)/kit/header.json --corners $(call corners_at,$(2)) \
	  --run $(BUILD)/run/$(1).$(2) --lib $(BUILD)/lib $(k_option) \
	  --netlist $(BUILD)/netlist/$(KIT)__$(1).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice
endef
$(foreach cell,$(filter-out $(REGISTER_CELLS),$(DATAPATH_CELLS)),$(foreach temp,$(DATAPATH_TEMPS),$(eval $(call job_rule,$(cell),$(temp)))))

# A register at one corner
define register_rule
$(BUILD)/run/$(1).$(2)/summary.json: cells/$(1).lib decks/register.sp decks/chain.sp cells/registers.csv \
    $(BUILD)/kit/header.json $(BUILD)/netlist/$(KIT)__$(1).spice \
    $(BUILD)/netlist/$(KIT)__inv_1.spice $(CHAR_SOURCES) | program
	rm -rf $(BUILD)/run/$(1).$(2)
	mkdir -p $(BUILD)/run/$(1).$(2)
	$(LAUNCH) $(ACVEX) char --cell cells/$(1).lib --deck decks/register.sp \
	  --registers cells/registers.csv \
	  --chain-cell cells/inv_1.lib --header $(BUILD)/kit/header.json --corners $(2) \
	  --run $(BUILD)/run/$(1).$(2) --lib $(BUILD)/lib $(k_option) \
	  --netlist $(BUILD)/netlist/$(KIT)__$(1).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice
endef
$(foreach cell,$(REGISTER_CELLS),$(foreach corner,$(DATAPATH_CORNERS),$(eval $(call register_rule,$(cell),$(corner)))))

# ----------------------------------------------------------------------------
# merge: header, templates, fragments in cell-list order

# A cell that failed at a corner is left out only where signoff/pending
# lists it; acvex merge stops otherwise.
define merge_rule
$(BUILD)/lib/$(1)/$(3).lib: $(BUILD)/lib/head/$(3).lib signoff/pending \
    $(foreach cell,$(2),$(BUILD)/run/$(call job_of,$(cell),$(3))/summary.json)
	mkdir -p $$(dir $$@)
	$(ACVEX) merge --set $(4) --corner $(3) --head $$< --fragments $(BUILD)/lib/$(3) \
	  --cells $(subst $(space),$(comma),$(strip $(addprefix $(KIT)__,$(2)))) \
	  --pending signoff/pending --out $$@
endef
$(foreach corner,$(DATAPATH_CORNERS),$(eval $(call merge_rule,datapath,$(DATAPATH_CELLS),$(corner),$(DATAPATH_SIGNOFF))))

# Longest jobs first, so that few cores are not left with one long job at
# the end: registers from the last corner (the lowest supply), then the
# other cells from the end of the list
reverse = $(if $(1),$(call reverse,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
DATAPATH_JOBS := \
  $(foreach corner,$(call reverse,$(DATAPATH_CORNERS)),$(foreach cell,$(REGISTER_CELLS),$(BUILD)/run/$(cell).$(corner)/summary.json)) \
  $(foreach cell,$(call reverse,$(filter-out $(REGISTER_CELLS),$(DATAPATH_CELLS))),$(foreach temp,$(DATAPATH_TEMPS),$(BUILD)/run/$(cell).$(temp)/summary.json))

datapath: $(DATAPATH_JOBS) \
          $(foreach c,$(DATAPATH_CORNERS),$(BUILD)/lib/datapath/$(c).lib) \
          $(foreach c,$(DATAPATH_CELLS),$(BUILD)/netlist/$(KIT)__$(c).spice)

# Committed Liberty samples, held equal to the fresh build by signoff's
# rebuilt check
SAMPLE_CORNER := tt_025C_1v80
samples: $(BUILD)/lib/datapath/$(SAMPLE_CORNER).lib
	mkdir -p doc/liberty/datapath
	cp $< doc/liberty/datapath/$(SAMPLE_CORNER).lib

runstats:
	$(ACVEX) runstats $(wildcard $(BUILD)/run/*/summary.json)

clean-lib:
	rm -rf $(BUILD)/lib $(BUILD)/run $(BUILD)/kit $(BUILD)/netlist $(BUILD)/offgrid

# ----------------------------------------------------------------------------
# low-supply method run: time step and grid at falling supply

# Outside CI and outside every library set: one job a cell over the corners
# in falling order, each chain window from the corner before it, with the
# first and last slew rows run again at half the step
LOWVDD_CELLS   := inv_1 xor2_1
LOWVDD_CORNERS := tt_025C_1v80,tt_025C_0v90,tt_025C_0v70,tt_025C_0v60

define lowvdd_rule
$(BUILD)/lowvdd/$(1)/summary.json: cells/$(1).lib decks/cell.sp decks/chain.sp $(BUILD)/kit/header.json \
    $(BUILD)/netlist/$(KIT)__$(1).spice $(BUILD)/netlist/$(KIT)__inv_1.spice $(CHAR_SOURCES) | program
	rm -rf $(BUILD)/lowvdd/$(1)
	mkdir -p $(BUILD)/lowvdd/$(1)
	$(LAUNCH) $(ACVEX) char --cell cells/$(1).lib --chain-cell cells/inv_1.lib \
	  --header $(BUILD)/kit/header.json --corners $(LOWVDD_CORNERS) --step-check \
	  --run $(BUILD)/lowvdd/$(1) --lib $(BUILD)/lowvdd/lib \
	  --netlist $(BUILD)/netlist/$(KIT)__$(1).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice
endef
$(foreach cell,$(LOWVDD_CELLS),$(eval $(call lowvdd_rule,$(cell))))

.PHONY: lowvdd
lowvdd: $(foreach cell,$(LOWVDD_CELLS),$(BUILD)/lowvdd/$(cell)/summary.json)
	$(ACVEX) runstats $^

# ----------------------------------------------------------------------------
# probe: Vmin per temperature from transistor-level capture

# One job a register and temperature walks the ladder down from nominal
# until a step fails; acvex vmin joins the rows into the ladders.
PROBE_CELLS := $(shell awk -F, '!/^\#/ && NF && $$1 != "cell" { print $$1 }' cells/registers.csv)
PROBE_TEMPS := n40C 025C 125C
probe_temp   = $(patsubst n%,-%,$(patsubst 0%,%,$(subst C,,$(1))))
PROBE_INPUTS := cells/registers.csv decks/probe.sp decks/chain.sp decks/cell.sp cells/inv_1.lib \
                $(BUILD)/kit/header.json $(BUILD)/netlist/$(KIT)__inv_1.spice $(CHAR_SOURCES)

# probe_rule CELL TEMP FOLDER EXTRA
define probe_rule
$(BUILD)/$(3)/$(1).$(2)/probe.csv: $(PROBE_INPUTS) $(BUILD)/netlist/$(KIT)__$(1).spice | program
	rm -rf $(BUILD)/$(3)/$(1).$(2)
	mkdir -p $(BUILD)/$(3)/$(1).$(2)
	$(LAUNCH) $(ACVEX) probe --cell $(1) --registers cells/registers.csv \
	  --header $(BUILD)/kit/header.json --temperature $(call probe_temp,$(2)) $(4) \
	  --run $(BUILD)/$(3)/$(1).$(2) --netlist $(BUILD)/netlist/$(KIT)__$(1).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice
endef
$(foreach cell,$(PROBE_CELLS),$(foreach temp,$(PROBE_TEMPS),$(eval $(call probe_rule,$(cell),$(temp),probe,))))

PROBE_ROWS := $(foreach cell,$(PROBE_CELLS),$(foreach temp,$(PROBE_TEMPS),$(BUILD)/probe/$(cell).$(temp)/probe.csv))
$(BUILD)/probe/vmin.csv $(BUILD)/corners.mk &: $(PROBE_ROWS) | program
	$(ACVEX) vmin --registers cells/registers.csv --header $(BUILD)/kit/header.json \
	  --temperatures $(subst $(space),$(comma),$(foreach t,$(PROBE_TEMPS),$(call probe_temp,$(t)))) \
	  --rows $(subst $(space),$(comma),$(PROBE_ROWS)) \
	  --out $(BUILD)/probe/vmin.csv --corners-mk $(BUILD)/corners.mk

# k of every step that the probe's chains measured, for K_ESTIMATES
$(BUILD)/probe/k.csv: $(BUILD)/probe/vmin.csv
	awk -F, 'NR == 1 { print "corner,k"; next } $$3 > 0 && !seen[$$1]++ { print $$1 "," $$3 }' \
	  $< > $@.part
	mv $@.part $@

.PHONY: probe probe-ci
probe: $(BUILD)/probe/vmin.csv $(BUILD)/corners.mk $(BUILD)/probe/k.csv

# CI: dfxtp_1 at one low 25 C step, which the 25 C ladder run passed
PROBE_CI_CORNER := tt_025C_0v60
$(eval $(call probe_rule,dfxtp_1,025C,probe-ci,--from 0.60 --to 0.60))
probe-ci: $(BUILD)/probe-ci/dfxtp_1.025C/probe.csv
	grep -q '^$(PROBE_CI_CORNER),dfxtp_1,.*,pass,$$' $< || \
	  { echo "probe-ci: dfxtp_1 did not capture at $(PROBE_CI_CORNER):" >&2; cat $< >&2; exit 1; }
	@echo "probe-ci: dfxtp_1 captures at $(PROBE_CI_CORNER)"

# ----------------------------------------------------------------------------
# off-grid checks: register constraints, and delay tables at listed points

# Direct searches against the written libraries as they stand: the targets
# remake nothing, so a changed netlist is checked against unchanged tables.
# A corner whose library holds no constraint table fails its check, so on a
# ladder the targets are named for the corners with tables.
OFFGRID_CHECKS := $(foreach cell,$(REGISTER_CELLS),$(foreach corner,$(DATAPATH_CORNERS),offgrid-$(cell).$(corner)))

# One check a cell and corner of the delay points, at the corners built
DELAY_POINTS := tests/cases/delay_points.txt
DELAY_CHECKS := $(filter $(foreach corner,$(DATAPATH_CORNERS),%.$(corner)), \
                  $(shell awk '!/^\#/ && NF { sub(/^$(KIT)__/, "", $$1); print "offgrid-" $$1 "." $$2 }' \
                          $(DELAY_POINTS) | sort -u))

.PHONY: offgrid $(OFFGRID_CHECKS) $(DELAY_CHECKS)
offgrid: $(OFFGRID_CHECKS) $(DELAY_CHECKS)

$(OFFGRID_CHECKS): offgrid-%:
	rm -rf $(BUILD)/offgrid/$*
	mkdir -p $(BUILD)/offgrid/$*
	$(LAUNCH) $(ACVEX) offgrid --cell cells/$(word 1,$(subst ., ,$*)).lib \
	  --deck decks/register.sp --registers cells/registers.csv --chain-cell cells/inv_1.lib \
	  --header $(BUILD)/kit/header.json --corners $(word 2,$(subst ., ,$*)) \
	  --run $(BUILD)/offgrid/$* --library $(BUILD)/lib/datapath --char-run $(BUILD)/run/$* $(k_option) \
	  --netlist $(BUILD)/netlist/$(KIT)__$(word 1,$(subst ., ,$*)).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice --pending signoff/pending \
	  --points tests/cases/review_points.txt

$(DELAY_CHECKS): offgrid-%:
	rm -rf $(BUILD)/offgrid/$*
	mkdir -p $(BUILD)/offgrid/$*
	$(LAUNCH) $(ACVEX) offgrid --cell cells/$(word 1,$(subst ., ,$*)).lib --chain-cell cells/inv_1.lib \
	  --header $(BUILD)/kit/header.json --corners $(word 2,$(subst ., ,$*)) \
	  --run $(BUILD)/offgrid/$* --library $(BUILD)/lib/datapath $(k_option) \
	  --netlist $(BUILD)/netlist/$(KIT)__$(word 1,$(subst ., ,$*)).spice \
	  --chain-netlist $(BUILD)/netlist/$(KIT)__inv_1.spice --points $(DELAY_POINTS)

# ----------------------------------------------------------------------------
# mapping: the registered designs on every written library

MAP_DESIGNS          := adder8 xor8
MAP_SETS             := datapath
MAP_CORNERS_datapath := $(DATAPATH_CORNERS)
NOMINAL_CORNER       := tt_025C_1v80

define map_rule
$(BUILD)/map/$(1)/$(2)/summary.json: $(BUILD)/lib/$(1)/$(2).lib $(foreach d,$(MAP_DESIGNS),rtl/$(d).v) \
    synth/map.ys synth/equiv.ys | program
	$(ACVEX) map --lib $$< --out $(BUILD)/map/$(1)/$(2) --designs $(subst $(space),$(comma),$(MAP_DESIGNS))
endef
$(foreach set,$(MAP_SETS),$(foreach corner,$(MAP_CORNERS_$(set)),$(eval $(call map_rule,$(set),$(corner)))))

# Netlists for OpenSTA and the calculator: the designs mapped onto the
# nominal datapath library
$(BUILD)/map/%.v $(BUILD)/map/%.json: $(BUILD)/map/datapath/$(NOMINAL_CORNER)/summary.json
	cp $(BUILD)/map/datapath/$(NOMINAL_CORNER)/$*.v $(BUILD)/map/$*.v
	cp $(BUILD)/map/datapath/$(NOMINAL_CORNER)/$*.json $(BUILD)/map/$*.json

.PHONY: map
map: $(foreach set,$(MAP_SETS),$(foreach corner,$(MAP_CORNERS_$(set)),$(BUILD)/map/$(set)/$(corner)/summary.json)) \
     $(foreach d,$(MAP_DESIGNS),$(BUILD)/map/$(d).v $(BUILD)/map/$(d).json)

# ----------------------------------------------------------------------------
# operand traces

# Fixed seeds: the tiled trace of a set, and each correlated trace from its
# unit (2 adder, 3 XOR) and keep share (25 is the adder at c = 0.5)
TRACE_SEED       := 101
TRACE_UNITS      := adder xor
TRACE_SEED_adder := 2
TRACE_SEED_xor   := 3

define tiled_rule
$(BUILD)/trace/$(1)/tiled.trace: | program
	$(ACVEX) trace --kind tiled --tiles $(2) --permutations $(3) --seed $(TRACE_SEED) \
	  --out $(BUILD)/trace/$(1)
endef

define correlated_rule
$(BUILD)/trace/$(1)/$(2)_c0$(3).trace: | program
	$(ACVEX) trace --kind correlated --unit $(2) --keep 0.$(3) --operations $(4) \
	  --seed $(TRACE_SEED_$(2))$(3) --out $$@
endef

# Full set: 45 by 45 tiles, ten permutations, c = 0.5 to 0.9; CI set: 22 by
# 22, five permutations, c = 0.8
TRACE_KEEPS_full := 5 6 7 8 9
TRACE_KEEPS_ci   := 8
$(eval $(call tiled_rule,full,45,10))
$(eval $(call tiled_rule,ci,22,5))
$(foreach unit,$(TRACE_UNITS),$(foreach keep,$(TRACE_KEEPS_full),$(eval $(call correlated_rule,full,$(unit),$(keep),2025))))
$(foreach unit,$(TRACE_UNITS),$(foreach keep,$(TRACE_KEEPS_ci),$(eval $(call correlated_rule,ci,$(unit),$(keep),484))))

.PHONY: traces-ci traces-full
traces-ci: $(BUILD)/trace/ci/tiled.trace \
           $(foreach unit,$(TRACE_UNITS),$(foreach keep,$(TRACE_KEEPS_ci),$(BUILD)/trace/ci/$(unit)_c0$(keep).trace))
traces-full: $(BUILD)/trace/full/tiled.trace \
             $(foreach unit,$(TRACE_UNITS),$(foreach keep,$(TRACE_KEEPS_full),$(BUILD)/trace/full/$(unit)_c0$(keep).trace))
