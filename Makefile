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

.PHONY: all sim test crossed tune layout drc lvs pex flow tester clean

all: build/ctrl/svf_ctrl_cosim.vvp $(KIT_STAMP)

$(KIT_STAMP): kit/copy_kit.sh kit/svaricap_tlevc.patch
	kit/copy_kit.sh $(KIT_INSTALLED) $(KIT_COPY)

# Settle counts of the system bench, from the whole circuit at fixed codes (schematic). det_sq settles
# within 0.01 mV 300 ns after det_en at every corner, and the warm-up is 400 ns. After a tone change
# vdet is still 2.4 mV off at 100 ns and within 0.1 mV at 160 ns (tt, codes of 300 MHz and Q 10).
# The upper edge window of a frequency decision starts from the level that the store has just taken,
# so its residual shrinks the difference without changing its sign. The lower edge window follows the
# last upper edge, which is a tap or less away once the search narrows, so 100 ns will do for both.
# A Q decision's lower edge window follows an attenuated tone and must double vdet, so it keeps
# 160 ns. A Q decision read 4.3 mV low at 100 ns and 0.24 mV at 160 ns.
build/ctrl/svf_ctrl_cosim.vvp: rtl/svf_ctrl.sv benches/lib/svf_ctrl_cosim.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s svf_ctrl_cosim -Psvf_ctrl_cosim.TONE_SETTLE=5 -Psvf_ctrl_cosim.Q_LOW_SETTLE=8 -Psvf_ctrl_cosim.Q_SETTLE=5 \
	  -Psvf_ctrl_cosim.CODE_SETTLE=3 -Psvf_ctrl_cosim.WARMUP=20 -o $@ benches/lib/svf_ctrl_cosim.sv rtl/svf_ctrl.sv

sim: all
	@test -n "$(SIGNOFF_CORNER)" || { echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP): tt 27, ss 105, ss -40, ff -40"; exit 1; }
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(SIGNOFF_CORNER)"; \
	  $(SIGNOFF) sim signoff/dansvf.toml $$bench --corner $(SIGNOFF_CORNER) || exit 1; \
	done

test: all
	KIT_INSTALLED=$(KIT_INSTALLED) KIT_COPY=$(KIT_COPY) python3 -m unittest discover -s tests -p 'test_*.py'
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Crossed corners, outside CI (the table in doc/design_notes.md comes from this run)
CROSSED_BENCHES = core_int tune_cv tune_dac out_ac det_att det_sq det_store det_cmp range qrange stability idd
JOBS ?= 2
crossed: all
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) -j $(JOBS) --out build/crossed 2>&1 | tee build/crossed.log

tune layout drc lvs pex flow tester:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
