# richold build and benches

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
CONFIG := signoff/richold.toml
BENCHES := frame residual pedestal calibration thd noise stability ota comparator trim chan phase
COSIM := build/rtl/richold_ctrl_cosim.vvp
LOGIC_TB := build/rtl/richold_ctrl_tb.vvp
RECORDS_TB := build/rtl/richold_records_tb.vvp
RTL := rtl/richold_ctrl.sv
MODEL := rtl/richold_model.sv

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all rtl tools layout coupling thd-whole trim-mismatch robust crossings baseline logic-bench flow linearity spectrum calibration test pytest signoff core $(addprefix sim-,$(BENCHES))

all: rtl

# TOOLS
tools:
	@for tool in ngspice iverilog vvp signoff openroad yosys klayout $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib || \
	  { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2 (set PDK_ROOT)" >&2; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || test -f /usr/lib/ngspice/ivlng.so || \
	  { echo "missing ngspice d_cosim library ivlng.so" >&2; exit 1; }

# LOGIC
rtl: $(COSIM)

$(COSIM): sim/richold_ctrl_cosim.sv $(RTL) | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ sim/richold_ctrl_cosim.sv $(RTL)

$(LOGIC_TB): tb/richold_ctrl_tb.sv tb/richold_harness.svh $(RTL) $(MODEL) | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tb -o $@ tb/richold_ctrl_tb.sv $(RTL) $(MODEL)

logic-bench: $(LOGIC_TB)
	vvp -n $(LOGIC_TB)

# MODEL RECORDS
# Too long for CI. Each writes its record and summary under build/model.
$(RECORDS_TB): tb/richold_records_tb.sv tb/richold_harness.svh $(RTL) $(MODEL) | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tb -o $@ tb/richold_records_tb.sv $(RTL) $(MODEL)

linearity: $(RECORDS_TB)
	$(PYTHON) -m meas.linearity --out build/model/linearity

spectrum: $(RECORDS_TB)
	$(PYTHON) -m meas.spectrum --out build/model/spectrum

calibration: $(RECORDS_TB)
	$(PYTHON) -m meas.calibration_spread --out build/model/calibration_spread

# LOGIC FLOW
# the stock OpenROAD flow on the RTL as it stands; FLOW_WORK moves its work folder
flow: | tools
	flow/run.sh

# LAYOUT
# The script runs every time because it is quick and a planted fault patches it.
layout:
	@$(KLAYOUT_PYTHON) -c "import pya" 2>/dev/null || \
	  { echo "missing KLayout Python module in $(KLAYOUT_PYTHON) (set KLAYOUT_PYTHON)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/richold_core.py

# BENCHES AT ONE CORNER
$(addprefix sim-,$(BENCHES)): sim-%: rtl layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

core: layout
	signoff sim signoff/core.toml core --corner $(CORNER)

# the coupling from each driven net of the core onto X, from its extraction
coupling: layout
	signoff extract signoff/core.toml richold_core --to build/extracted
	$(PYTHON) -m meas.coupling build/extracted/richold_core.spice

# the whole circuit's THD at one corner, the comparison for the THD fixture
build/thd_whole.toml: $(CONFIG)
	@mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "thd_whole"\ndeck = "benches/thd_whole.sp"\npost = "python3 -m meas.thd --channel 3"\nminutes = 115\n'; } > $@

thd-whole: rtl layout build/thd_whole.toml
	signoff sim build/thd_whole.toml thd_whole --corner $(CORNER)

# TRIM MISMATCH
# the trim bench over the fixed-seed mismatch samples at tt, one run at a time
build/trim_mismatch.toml: $(CONFIG)
	@mkdir -p build
	{ cat $(CONFIG); \
	  printf '\n[[spec]]\nname = "trim_step_mismatch"\nfigure = "trim.step_mv"\nstretch = true\nunit = "mV"\nsamples = 10\n'; \
	  printf 'about = "Largest step between adjacent trim codes, fixed-seed mismatch run, reported"\n'; \
	  printf '\n[[spec]]\nname = "trim_msb_step_mismatch"\nfigure = "trim.msb_step_mv"\nstretch = true\nunit = "mV"\nsamples = 10\n'; \
	  printf 'about = "Step from code 31 to 32, fixed-seed mismatch run, reported"\n'; } > $@

trim-mismatch: rtl layout build/trim_mismatch.toml
	signoff sim build/trim_mismatch.toml trim --corner tt -j 1 --out build/trim_mismatch \
	  > build/trim_mismatch.txt; status=$$?; cat build/trim_mismatch.txt; exit $$status

# CORNER CROSSINGS
# benches/crossings.toml appended to the configuration; make crossings runs
# a block bench once at each, for example make crossings BENCH=phase, and is
# not a CI bench.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | paste -sd, -)

build/crossings.toml: $(CONFIG) benches/crossings.toml
	@mkdir -p build
	{ cat $(CONFIG); echo; cat benches/crossings.toml; } > $@

crossings: rtl layout build/crossings.toml
	@test -n "$(BENCH)" || { echo "name a block bench: make crossings BENCH=phase" >&2; exit 1; }
	signoff sim build/crossings.toml $(BENCH) --samples 0 --corner $(CROSSINGS) --out build/crossings/$(BENCH)

# ROBUSTNESS
# The pedestal bench with two more sets of static input levels (the frame
# bench's and a seeded draw) at every corner and at ss_hot with bcs passives,
# where the whole circuit once stopped. Every run goes on after a stopped
# one, and the target fails at the end.
ROBUST_CORNERS := tt,ss_cold,ss_hot,ff_hot,ss_hot_bcs

build/robust/pedestal_%.sp: benches/pedestal.sp benches/frame.sp benches/pedestal_static.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/pedestal_static.py $* --out $@

build/robust.toml: build/crossings.toml build/robust/pedestal_frame.sp build/robust/pedestal_random.sp
	{ cat build/crossings.toml; \
	  for levels in frame random; do \
	    printf '\n[[bench]]\nname = "pedestal_%s"\ndeck = "build/robust/pedestal_%s.sp"\n' $$levels $$levels; \
	    printf 'post = "python3 -m meas.pedestal --expect 48 --static"\nminutes = 90\n'; \
	  done; } > $@

robust: rtl layout build/robust.toml
	signoff sim build/robust.toml pedestal_frame pedestal_random --corner $(ROBUST_CORNERS) \
	  --out build/robust/runs > build/robust/results.txt 2>&1; status=$$?; cat build/robust/results.txt; exit $$status

# TRANSMISSION-GATE BASELINE
# The whole circuit with its 16 signal channels as transmission gates
# (spice/richold_top_tg.spice), beside richold itself, on the frame,
# residual and whole-circuit THD benches at tt and ss_cold. The decks are
# the benches' own with the top level swapped. It is not a CI bench, and a
# figure that misses its limit is recorded, not an error.
BASELINE_CORNERS := tt ss_cold
BASELINE_DECKS := build/baseline/frame.sp build/baseline/residual.sp build/baseline/thd_whole.sp

build/baseline/%.sp: benches/%.sp
	@mkdir -p $(dir $@)
	sed -e '1s/^richold \([a-z_]*\):/richold baseline \1, transmission gates:/' \
	  -e 's#spice/richold_top\.spice#spice/richold_top_tg.spice#' $< > $@
	grep -q 'spice/richold_top_tg\.spice' $@

build/baseline.toml: $(CONFIG) $(BASELINE_DECKS)
	@mkdir -p build
	{ cat $(CONFIG); \
	  printf '\n[[cell]]\nname = "richold_tgchan"\nschematic = "spice/richold_tgchan.spice"\n'; \
	  printf '\n[[bench]]\nname = "thd_whole"\ndeck = "benches/thd_whole.sp"\npost = "python3 -m meas.thd --channel 3"\nminutes = 115\n'; \
	  printf '\n[[bench]]\nname = "baseline_frame"\ndeck = "build/baseline/frame.sp"\npost = "python3 -m meas.frame --expect 21"\nminutes = 60\n'; \
	  printf '\n[[bench]]\nname = "baseline_residual"\ndeck = "build/baseline/residual.sp"\npost = "python3 -m meas.residual --stepped 2,4,6,10,12,14 --steady 8"\nas_printed = ["residual_mv", "steady_mv"]\nminutes = 60\n'; \
	  printf '\n[[bench]]\nname = "baseline_thd"\ndeck = "build/baseline/thd_whole.sp"\npost = "python3 -m meas.thd --channel 3"\nminutes = 115\n'; \
	} > $@

# One simulation at a time. Every run goes on after a failed one, so that
# the result file shows them all, and the target fails at the end.
baseline: rtl layout build/baseline.toml
	@rm -rf build/baseline/runs; status=0; \
	for corner in $(BASELINE_CORNERS); do \
	  for bench in baseline_frame frame baseline_residual residual baseline_thd thd_whole; do \
	    echo "== $$bench at $$corner"; \
	    signoff sim build/baseline.toml $$bench --corner $$corner -j 1 \
	      --out build/baseline/runs/$$bench-$$corner || status=1; \
	  done; \
	done; \
	$(PYTHON) -m meas.baseline build/baseline/runs --out build/baseline/results.md || status=1; \
	exit $$status

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff
