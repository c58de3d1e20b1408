# uprail-testtile: every flow step is a target; all output goes to build/.
# `make` runs the sign-off flow that exists and writes the datasheets; `make test` runs the CI checks.
SHELL := /bin/bash
TCLSH ?= tclsh
JOBS  ?= $(shell n=$$(nproc 2>/dev/null || echo 2); echo $$(( n > 2 ? n - 1 : n )))
export FLOW_JOBS := $(JOBS)

.DEFAULT_GOAL := all
.PHONY: help all test signoff setup devices bench-short spec-short doc faults mutants cpar-loop open release ci-time clean

help:                ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

all: signoff doc     ## the main job: full sign-off runs, spec check, datasheets

setup:               ## check the tools and the kit, write build/.spiceinit
	@$(TCLSH) flow/setup.tcl

test: setup          ## the CI checks: flow self-tests, frozen spec, short benches, spec, planted faults
	@$(TCLSH) tests/run.tcl

# The spec check runs after a failed run too (it names what failed), and the target fails with either.
# BLOCK=<block> (a value of the spec rows' block column): only the benches those rows name, with
# what they need from earlier stages (flow/run_all.tcl -rows_of, listed first), then the spec
# check of that block's rows and its report doc/signoff_<block>.md (flow/signoff_report.tcl);
# prints the wall time of the run phase and of the whole target.  An unknown block stops at once.
# SIGNOFF_OUT: where the report goes (the flow's self-tests write theirs under build/).
SIGNOFF_OUT ?= doc/signoff_$(BLOCK).md
signoff: setup       ## full corners and Monte Carlo (not in CI), then the spec check; BLOCK=cp4: that block only, report doc/signoff_cp4.md
ifeq ($(strip $(BLOCK)),)
	@rc=0; $(TCLSH) flow/run_all.tcl -form full -jobs $(JOBS) || rc=$$?; \
	$(TCLSH) flow/check_spec.tcl -form full -report build/report_full.md || rc=1; exit $$rc
else
	@SECONDS=0; t0=$$(date +%s); \
	$(TCLSH) flow/run_all.tcl -form full -rows_of $(BLOCK) -list || exit 2; \
	stamp=$$($(TCLSH) flow/signoff_report.tcl $(BLOCK) -out $(SIGNOFF_OUT) -stamp) || exit 2; \
	rc=0; s0=$$SECONDS; $(TCLSH) flow/run_all.tcl -form full -rows_of $(BLOCK) -jobs $(JOBS) || rc=$$?; run_s=$$((SECONDS - s0)); \
	echo "signoff $(BLOCK): run phase $$run_s s wall"; \
	$(TCLSH) flow/check_spec.tcl -form full -block $(BLOCK) -report build/report_full_$(BLOCK).md || rc=1; \
	$(TCLSH) flow/signoff_report.tcl $(BLOCK) -out $(SIGNOFF_OUT) -commit "$$stamp" -run_s $$run_s -jobs $(JOBS) -since $$t0 || rc=1; \
	echo "signoff $(BLOCK): run phase $$run_s s, whole target $$SECONDS s wall ($(JOBS) jobs, $$(nproc) cores)"; exit $$rc
endif

devices: setup       ## device characterisation bench at the CI corners
	@$(TCLSH) flow/run_all.tcl -form short -block devices -jobs $(JOBS)

bench-short: setup   ## all benches, short form
	@$(TCLSH) flow/run_all.tcl -form short -jobs $(JOBS)

spec-short:          ## hold short-form results against spec/
	@$(TCLSH) flow/check_spec.tcl -form short -report build/report_short.md

doc: devices         ## regenerate the hand analysis and the datasheets from the results in build/
	@$(TCLSH) flow/hand_analysis.tcl
	@for g in flow/datasheet_*.tcl benches/cp4_layout/report.tcl; do $(TCLSH) $$g || { echo "ERROR: $$g failed" >&2; exit 1; }; done

faults: setup        ## plant the faults and show that the checks catch them
	@$(TCLSH) flow/plant_faults.tcl

mutants:             ## turn each reduction of tests/cases/mutants/*.tsv round in a copy; the named test must fail (not in CI: minutes a row)
	@$(TCLSH) tests/mutants.tcl

CPAR_ITER ?= 4
cpar-loop: setup     ## pump sizing loop: size -> layout -> extract -> size until the sizes stop changing (at most CPAR_ITER passes)
	@$(TCLSH) flow/cpar_feedback.tcl -iter $(CPAR_ITER)

open:                ## print the open list (spec/open.tsv: figures not met, items not built or not run) and hold it against spec/items.txt; non-zero when it does not hold
	@$(TCLSH) flow/open_list.tcl

release:             ## tag a release (refused while a line of spec/open.tsv stands without an analysis and three attempts; needs `make` results)
	@$(TCLSH) flow/release.tcl

# The CI time benchmark (not a test: no verdict from a duration): `.ci/run` on a clean clone of HEAD
# under taskset -c $(CI_CPUS), as a fresh machine runs it; writes doc/ci_time.md (commit, cores, wall
# time, result, stage table, ten slowest runs) and benches/ci_cost.tsv (the measured cost of each
# bench's run, by which flow/run_all.tcl starts runs).  Refuses a tree with tracked changes.
CI_CPUS ?= 0,1
ci-time:             ## benchmark .ci/run on a clean clone on two cores (CI_CPUS=0,1): doc/ci_time.md, benches/ci_cost.tsv
	@$(TCLSH) flow/ci_time.tcl -bench -cpus $(CI_CPUS)

clean:               ## remove build/
	rm -rf build
