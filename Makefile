# dansvf: controller build, benches and sign-off
CORNER ?= tt
TEMP ?= 27
F ?= 300e6
Q ?= 10
BENCHES = range qrange noise p1db dr psr idd system

# Corner names of signoff/dansvf.limits.toml for each process and temperature
corner_tt_27 = tt
corner_ss_105 = ss_hot
corner_ss_-40 = ss_cold
corner_ff_-40 = ff_cold
SIGNOFF_CORNER = $(corner_$(CORNER)_$(TEMP))

# Every simulation runs on a build copy of the kit that carries the SVaricap fix (kit/).
KIT_INSTALLED ?= $(or $(PDK_ROOT),/opt/pdk)
KIT_COPY := $(CURDIR)/build/pdk
KIT_STAMP := $(KIT_COPY)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_svaricaphv_mod.lib
SIGNOFF := PDK_ROOT=$(KIT_COPY) signoff

.PHONY: all sim test crossed curves tune tables layout drc lvs pex flow tester clean

all: build/ctrl/svf_ctrl_cosim.vvp $(KIT_STAMP) pex

$(KIT_STAMP): kit/copy_kit.sh kit/svaricap_tlevc.patch
	kit/copy_kit.sh $(KIT_INSTALLED) $(KIT_COPY)

# Settle counts of the system bench (cycles of 20 ns). det_sq comes within 1 mV 88 to 178 ns after
# det_en and settles to 0.1% 81 to 151 ns after a tone change with the store as its load (det_warm and
# det_sq block benches, every corner, schematic), so the warm-up is 400 ns and every tone window
# 160 ns. Windows of 100 ns tuned at tt, but at ss_cold the store was still 4.4 mV short of the lower
# edge and the first frequency decision went the wrong way (system bench, first detector).
build/ctrl/svf_ctrl_cosim.vvp: rtl/svf_ctrl.sv benches/lib/svf_ctrl_cosim.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s svf_ctrl_cosim -Psvf_ctrl_cosim.TONE_SETTLE=8 -Psvf_ctrl_cosim.Q_LOW_SETTLE=8 -Psvf_ctrl_cosim.Q_SETTLE=8 \
	  -Psvf_ctrl_cosim.CODE_SETTLE=3 -Psvf_ctrl_cosim.WARMUP=20 -o $@ benches/lib/svf_ctrl_cosim.sv rtl/svf_ctrl.sv

sim: all
	@test -n "$(SIGNOFF_CORNER)" || { echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP): tt 27, ss 105, ss -40, ff -40"; exit 1; }
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(SIGNOFF_CORNER)"; \
	  $(SIGNOFF) sim signoff/dansvf.toml $$bench --corner $(SIGNOFF_CORNER) || exit 1; \
	done

# The unit tests and the drawn cells' configurations (one core each) run beside the main
# configuration, whose whole-circuit runs are the longest; their logs follow its report.
test: all
	@mkdir -p build/test; rm -f build/test/*.log; status=0; pids=""; \
	KIT_INSTALLED=$(KIT_INSTALLED) KIT_COPY=$(KIT_COPY) python3 -m unittest discover -s tests -p 'test_*.py' \
	  > build/test/unittest.log 2>&1 & pids="$$pids $$!"; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/dansvf.toml) continue ;; esac; \
	  $(SIGNOFF) run -j 1 $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run signoff/dansvf.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/test/*.log; do echo "== $$log"; cat $$log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Crossed corners, outside CI (the table in doc/design_notes.md comes from this run)
CROSSED_BENCHES = core_int tune_cv tune_dac out_ac det_att det_sq det_store det_cmp range qrange stability idd
JOBS ?= 2
crossed: all
	@mkdir -p build; $(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) -j $(JOBS) --out build/crossed > build/crossed.log 2>&1; \
	  status=$$?; cat build/crossed.log; exit $$status

# Datasheet curves, outside CI. The response and noise density run here; range, qrange and p1db
# come from the spec folder of a `signoff run` (by default the last `make test`).
SPEC_RUN ?= build/signoff/dansvf/spec
SPEC_LABEL ?= extracted core, make test
curves: all
	$(SIGNOFF) sim benches/datasheet.toml response --corner tt --at f_target=150e6,300e6,450e6 -j $(JOBS) --out build/curves
	python3 doc/plot_datasheet.py $(SPEC_RUN) "$(SPEC_LABEL)" build/curves/spec "extracted core, make curves"

# DRAWN CORE
# KLayout takes the PCells from the installed kit. The benches simulate Magic's extraction with
# parallel fingers and MIM units merged (layout/merge_parallel.py), which runs about twice as fast.
DRAWN = svf_int svf_bank
KLAYOUT := KLAYOUT_PATH=$(KIT_INSTALLED)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRC_DECK := $(KIT_INSTALLED)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= python3

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd out=$(@D) -rd png=doc/$*.png -r $<

drc: layout
	@mkdir -p build/drc; status=0; for cell in $(DRAWN); do \
	  $(PYTHON_EXE) $(DRC_DECK) --path=build/layout/$$cell.gds --topcell=$$cell --run_dir=build/drc/$$cell \
	    --mp=1 --density_thr=1 --no_density > build/drc/$$cell.log 2>&1 || status=1; \
	  echo "$$cell: $$(grep -E 'Violated rules|DRC Check (Passed|Failed)' build/drc/$$cell.log | tr -s ' ' | cut -d'|' -f3-)"; \
	done; exit $$status

lvs pex: $(DRAWN:%=build/extracted/%.merged.spice)

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml cells/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*

build/extracted/%.merged.spice: build/extracted/%.spice layout/merge_parallel.py
	python3 layout/merge_parallel.py $< $@

# CONTROLLER THROUGH THE FLOW
# Stock ORFS on ihp-sg13g2 (flow/run.sh), then the figures of the flow bench.
flow:
	python3 benches/flow.py build/flow

# LOOP ON THE MODEL
# The controller tunes the real-number model with the typical corner's tables, in Icarus and in
# Verilator. HOP is the synthesizer's answer in clocks (50 is 1 us, the longest supported).
HOP ?= 50
TUNE_SOURCES = model/svf_tune_tb.sv model/svf_model.sv rtl/svf_ctrl.sv
TUNE_ARGS = +table=model/tables/tt.txt +f=$(F) +q=$(Q) +hop=$(HOP)

build/tune/icarus.vvp: $(TUNE_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s svf_tune_tb -o $@ $(TUNE_SOURCES)

build/tune/verilator/svf_tune_tb: $(TUNE_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal -CFLAGS -O1 --build-jobs 2 --top-module svf_tune_tb -Mdir $(@D) -o svf_tune_tb $(TUNE_SOURCES) > build/tune/verilator.log 2>&1 \
	  || { cat build/tune/verilator.log; exit 1; }

tune: build/tune/icarus.vvp build/tune/verilator/svf_tune_tb
	@echo "== Icarus, tt, $(F) Hz, Q $(Q)"; vvp -n build/tune/icarus.vvp $(TUNE_ARGS)
	@echo "== Verilator, tt, $(F) Hz, Q $(Q)"; build/tune/verilator/svf_tune_tb $(TUNE_ARGS)

# The committed tables of model/tables, from the model bench at each corner's nominal sample
TABLE_CORNERS = tt ss_hot ss_cold ff_cold
tables: all
	@for corner in $(TABLE_CORNERS); do \
	  $(SIGNOFF) sim signoff/dansvf.toml model --corner $$corner --samples 0 -j 1 --out build/tables/$$corner || exit 1; \
	  cp build/tables/$$corner/spec/model/$$corner/table.txt model/tables/$$corner.txt; \
	done

# TESTER VECTORS
# The committed vectors must equal a fresh run of their generator and pass on the model (tt).
MODEL ?= model/svf_model.sv
MODEL_TABLES ?= model/tables

tester: build/tester/svf_ctrl_tester.vvp benches/logic/svf_model_probe.sv
	python3 tests/gen_tester_vectors.py build/tester/tester_vectors.txt --model $(MODEL) --tables $(MODEL_TABLES)
	@cmp build/tester/tester_vectors.txt tests/cases/tester_vectors.txt || \
	  { echo "tests/cases/tester_vectors.txt differs from its generator's output"; exit 1; }
	cd build/tester && vvp -n svf_ctrl_tester.vvp +vectors=$(CURDIR)/tests/cases/tester_vectors.txt \
	  +tables=$(CURDIR)/$(MODEL_TABLES)/tt.txt > tester.log; status=$$?; cat tester.log; exit $$status
	@grep -qx 'tester_mismatches = 0' build/tester/tester.log

build/tester/svf_ctrl_tester.vvp: benches/logic/svf_ctrl_tester.sv rtl/svf_ctrl.sv $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s svf_ctrl_tester -o $@ $^

clean:
	rm -rf build
