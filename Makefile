CONFIG := signoff/zebmar.toml
SIM := signoff sim $(CONFIG)
PYTHON := python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
# the commit a run was made on, for the reports of timing, population and crossings
COMMIT_STATE = $$(git diff --quiet HEAD -- || echo ' with local changes')
COMMIT_SHORT = commit $$(git rev-parse --short HEAD)$(COMMIT_STATE)
COMMIT_LONG = commit $$(git rev-parse HEAD)$(COMMIT_STATE)

.PHONY: setup netlists layout wire_loads function test signoff pending clean \
	access cell_mc tm_level tm_mc tm_screen leakage energy sa_mc function_address tm_function model \
	march_sim march_reset crossings timing energy_step population flow plots binned lowvdd

# SET-UP
setup:
	@command -v signoff >/dev/null || { echo "signoff is not installed: it is the sign-off tool this project needs"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

netlists:
	$(PYTHON) cells/loads.py
	$(PYTHON) cells/zm_array.py
	$(PYTHON) cells/zebmar.py
	$(PYTHON) benches/make_benches.py

# the GDS needs the klayout module, which $(PYTHON_EXE) has
layout:
	$(LAYOUT_PYTHON) layout/zm_array.py build/gds/zm_array.gds

# the bitline and wordline loads of every bench, from Magic's extraction of the drawn array
wire_loads: layout
	signoff extract signoff/zm_array.toml zm_array
	$(LAYOUT_PYTHON) layout/wire_loads.py build/extracted/zm_array.spice cells/wire_loads.py
	$(PYTHON) layout/junctions.py build/extracted/zm_array.spice
	$(PYTHON) cells/loads.py
	$(PYTHON) cells/zebmar.py

# MAIN JOB AND TESTS
# signoff sim's own output goes to build/function.log, and only its verdict line is shown
function: setup netlists layout
	@rm -rf build/function build/function.log
	@echo "simulating the whole macro at tt, 1.8 V and 1.5 V (about 10 minutes)"
	@$(SIM) function --corner tt --out build/function > build/function.log 2>&1; status=$$?; \
	  $(PYTHON) benches/function_report.py build/function || status=1; \
	  grep "^row function" build/function.log || { echo "no verdict, see build/function.log"; status=1; }; \
	  exit $$status

test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
access: netlists layout
	$(SIM) access --corner ss
leakage: netlists layout
	$(SIM) leakage --corner ff
energy function_address tm_function: netlists layout
	$(SIM) $@ --corner tt
cell_mc tm_level tm_mc tm_screen sa_mc model march_sim march_reset:
	$(SIM) $@ --corner tt

# DATASHEET TIMING
# Outside CI: least input setup and hold on the whole macro at ss, ff, fs and sf, at the corners' own supplies
# and at 1.2 V with WA rising (timing_assist), one core each.
TIMING_RUNS := $(foreach bench,timing timing_assist,$(foreach corner,ss ff fs sf,$(bench):$(corner)))

timing: netlists layout
	rm -rf build/timing
	mkdir -p build/timing
	status=0; pids=""; \
	for run in $(TIMING_RUNS); do \
	  bench=$${run%:*}; corner=$${run#*:}; supply=""; \
	  [ $$bench = timing_assist ] && supply="--at vdd=1.2"; \
	  $(SIM) $$bench --corner $$corner $$supply -j 1 --out build/timing/$$bench-$$corner \
	    > build/timing/$$bench-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "$(COMMIT_SHORT)"; \
	for run in $(TIMING_RUNS); do \
	  name=$$(echo $$run | tr : -); \
	  figures=$$(grep -o "setup_ns=[^,]*\|hold_ns=[^,]*" build/timing/$$name.log | tr '\n' ' '); \
	  case "$$figures" in *setup_ns*hold_ns*) ;; *) status=1 ;; esac; echo "$$name: $$figures"; \
	done; exit $$status

# ENERGY STEP
# Outside CI: the energy deck at its step limit and at half of it, tt, one core each. The energy
# row holds the first; the second shows that the figure has converged.
energy_step: netlists layout
	rm -rf build/energy_step
	mkdir -p build/energy_step
	status=0; pids=""; \
	for bench in energy energy_half_step; do \
	  $(SIM) $$bench --corner tt -j 1 --out build/energy_step/$$bench > build/energy_step/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "$(COMMIT_SHORT)"; \
	for bench in energy energy_half_step; do \
	  figures=$$(grep -o "e_write_pj=[^,]*\|e_read_pj=[^,]*\|e_avg_pj=[^,]*" build/energy_step/$$bench.log | tr '\n' ' '); \
	  case "$$figures" in *e_avg_pj*) ;; *) status=1 ;; esac; echo "$$bench: $$figures"; \
	done; exit $$status

# LOWEST SUPPLY
# Outside CI. The function bench at ss and fs, 0 C, from LOWVDD_FROM down in 50 mV steps, one
# core a process. Each process stops at its first supply with a bit read wrong or without a figure;
# a run without a figure fails the target.
LOWVDD_FROM := 1.60
LOWVDD_STEPS := 13
LOWVDD_PROCESSES := ss fs

lowvdd: netlists layout
	rm -rf build/lowvdd
	mkdir -p build/lowvdd
	pids=""; \
	for process in $(LOWVDD_PROCESSES); do \
	  ( for step in $$(seq 0 $$(( $(LOWVDD_STEPS) - 1 ))); do \
	      vdd=$$(awk -v from=$(LOWVDD_FROM) -v step=$$step 'BEGIN {printf "%.2f", from - 0.05 * step}'); \
	      run=build/lowvdd/$$process-$$vdd; \
	      $(SIM) function --corner $$process --at vdd=$$vdd --at temp=0 -j 1 --out $$run > $$run.log 2>&1; \
	      wrong=$$(awk -F, '$$1 == "function" {print $$3}' $$run/spec/values.csv 2>/dev/null); \
	      echo "$$vdd $${wrong:-none}" >> build/lowvdd/$$process.txt; \
	      [ -n "$$wrong" ] && awk -v wrong=$$wrong 'BEGIN {exit !(wrong == 0)}' || break; \
	    done ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	echo "$(COMMIT_SHORT)"; \
	status=0; \
	for process in $(LOWVDD_PROCESSES); do \
	  echo "$$process, 0 C"; \
	  awk '{printf "  %s V: bits_wrong %s\n", $$1, $$2 == "none" ? "none (no figure)" : $$2}' build/lowvdd/$$process.txt; \
	  lowest=$$(awk '$$2 != "none" && $$2 == 0 {vdd = $$1} END {print vdd}' build/lowvdd/$$process.txt); \
	  echo "  lowest supply passed: $${lowest:-none}"; \
	  ! grep -q " none$$" build/lowvdd/$$process.txt || status=1; \
	done; \
	[ $$status = 0 ] || echo "lowvdd: a run left no figure, see build/lowvdd/*.log"; \
	exit $$status

# BINNED MODEL SET
# Outside CI. Each deck runs through signoff sim at fs and ff, 1.98 V, 70 C, one core a process, and
# again from a copy of its run folder with signoff's model lines replaced by the kit's binned .lib
# call. signoff sim exits 1 when a row misses, so benches/binned.py judges each run by its log. The
# binned set's sections carry typical resistors and capacitors at every process.
BINNED_BENCHES := sleep
BINNED_PROCESSES := fs ff

binned: netlists layout
	rm -rf build/binned
	mkdir -p build/binned
	status=0; pids=""; \
	for process in $(BINNED_PROCESSES); do \
	  ( for bench in $(BINNED_BENCHES); do \
	      run=build/binned/$$bench-$$process; \
	      $(SIM) $$bench --corner $$process --at vdd=1.98 --at temp=70 --samples 0 -j 1 --out $$run/continuous \
	        > $$run.log 2>&1; \
	      $(PYTHON) benches/binned.py $$run/continuous $$run/binned >> $$run.log 2>&1 || exit 1; \
	    done ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "$(COMMIT_SHORT)"; \
	for process in $(BINNED_PROCESSES); do for bench in $(BINNED_BENCHES); do \
	  grep -h "continuous:\|binned .lib\|^binned:" build/binned/$$bench-$$process.log || echo "$$bench $$process: no figures"; \
	done; done; \
	[ $$status = 0 ] || { echo "binned: a run failed, see build/binned/*.log"; exit 1; }

# MODEL POPULATION
# Outside CI: the model bench at each corner's own supply and temperature (and tt at 1.62 V), then
# 1,000 model macros a corner through the full March, good and with one weak cell.
POPULATION := tt-1.8-27 ss-1.62-0 ff-1.98-70 fs-1.62-0 sf-1.98-70 tt-1.62-27

population: netlists
	rm -rf build/population
	mkdir -p build/population
	status=0; pids=""; \
	for run in $(POPULATION); do \
	  set -- $$(echo $$run | tr '-' ' '); \
	  $(SIM) model --corner $$1 --at vdd=$$2 --at temp=$$3 -j 1 --out build/population/$$run \
	    > build/population/$$run.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status = 0 ] || { echo "a model run failed, see build/population/*.log"; exit 1; }; \
	echo "$(COMMIT_SHORT)"; \
	$(PYTHON) model/population.py $(foreach run,$(POPULATION),build/population/$(run)/spec/model/*/linear_model.json)

# MARCH C- CONTROLLER
# the stock OpenROAD flow on sky130hd, synthesis to detailed route, with its own slow and fast corners
flow:
	flow/run.sh

# CROSSINGS OF SUPPLY AND TEMPERATURE
# Outside CI. One run folder a bench and crossing, four runs at a time, each signoff sim on one
# core. --samples 0 on every run, so each run is the nominal circuit at the default seed.
CROSSINGS := ss-1.62-0 ss-1.98-0 ff-1.62-70 \
	fs-1.62-0 fs-1.62-70 fs-1.98-0 fs-1.98-70 \
	sf-1.62-0 sf-1.62-70 sf-1.98-0 sf-1.98-70
CROSSING_BENCHES := access tm_level tm_supply sa_mc model cell_mc leakage decoder control
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach at,$(CROSSINGS),build/crossings/$(bench)-$(at)/status))

crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	date +%s > build/crossings/start
	$(MAKE) --no-print-directory -j4 $(CROSSING_RUNS)
	@date +%s > build/crossings/end
	@{ echo "$(COMMIT_LONG)"; \
	  echo "wall $$(( $$(cat build/crossings/end) - $$(cat build/crossings/start) )) s"; \
	  tail -qn 1 build/crossings/*/time.txt | awk '{cpu += $$2 + $$3} END {printf "cpu %.0f s\n", cpu}'; \
	  for run in $(CROSSING_RUNS); do \
	    folder=$$(dirname $$run); \
	    echo; echo "== $$(basename $$folder): exit $$(cat $$run), $$(tail -n 1 $$folder/time.txt | awk '{printf "%.0f s wall, %.0f s cpu", $$1, $$2 + $$3}')"; \
	    cat $$folder/printed.txt; \
	  done; } > build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@failed=0; for run in $(CROSSING_RUNS); do [ "$$(cat $$run 2>/dev/null)" = 0 ] || failed=$$((failed + 1)); done; \
	  [ $$failed = 0 ] || { echo "crossings: $$failed runs exited non-zero or left no status, see build/crossings/summary.txt"; exit 1; }

# The run folder's name gives the bench, process, supply and temperature.
build/crossings/%/status:
	@mkdir -p $(@D)
	@set -- $(subst -, ,$*); \
	  /usr/bin/time -f "%e %U %S" -o $(@D)/time.txt \
	  $(SIM) $$1 --corner $$2 --at vdd=$$3 --at temp=$$4 --samples 0 -j 1 --out $(@D)/sim \
	  > $(@D)/printed.txt 2>&1; echo $$? > $@
	@echo "$*: exit $$(cat $@)"

# DATASHEET PLOTS
# Outside CI. Each script starts its own runs under build/plots/ on two cores and writes one PNG
# in doc/. They run one after another, about 17 minutes in all (doc/plots.md).
plots: netlists wire_loads
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/butterfly.py
	$(PYTHON) doc/plots/snm_hist.py
	$(PYTHON) doc/plots/wtrip_hist.py
	$(PYTHON) doc/plots/access.py
	$(PYTHON) doc/plots/tm_wordline.py
	$(PYTHON) doc/plots/sleep.py
	$(PYTHON) doc/plots/assist.py

clean:
	rm -rf build spec
