PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
SEARCH_BURSTS := quiet quiet quiet quiet quiet quiet
# en rises at 20 ns and dump is held until 300 ns after it, the specification's wake-up time
WAKE := --enable-ns 20 --wake-ns 280

CROSSING_BENCHES := s11 headroom quad_headroom intg_gain mult_cmfb ota_loops dump comp offsets dac_steps startup wake power
CROSSINGS := signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/crossings

STIMULI := build/stim/system.inc build/stim/trim.inc build/stim/power.inc build/stim/wake.inc build/stim/settings.inc
BUILT := build/rtl/corr_trim.vvp build/rtl/sar_vector.so $(STIMULI)

.PHONY: all system test pytest signoff crossings venv clean model-records model-accuracy
all: system

venv: $(PYTHON_VENV)/done
$(PYTHON_VENV)/done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build/rtl/corr_trim.vvp: rtl/corr_trim.sv rtl/corr_trim_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -s corr_trim -o $@ $^

# vlnggen names its library after a .v source, and these are .sv, so the name is fixed here
build/rtl/sar_vector.so: benches/sar_vector.sv rtl/corr_trim.sv rtl/corr_trim_sar.sv
	rm -rf build/verilator && mkdir -p build/verilator $(@D)
	cd build/verilator && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	mv build/verilator/.so $@

build/stim/system.inc: measure/pulses.py Makefile | venv
	$(PYTHON) -m measure.pulses $@ $(SEARCH_BURSTS) aligned inverted delayed $(WAKE)

build/stim/trim.inc: measure/pulses.py Makefile | venv
	$(PYTHON) -m measure.pulses $@ $(SEARCH_BURSTS) quiet $(WAKE)

build/stim/power.inc: measure/pulses.py | venv
	$(PYTHON) -m measure.pulses $@ aligned aligned --disable-ns 760

build/stim/settings.inc: measure/pulses.py Makefile | venv
	$(PYTHON) -m measure.pulses $@ aligned delayed quiet $(WAKE)

build/stim/wake.inc: measure/pulses.py | venv
	$(PYTHON) -m measure.pulses $@ quiet --wake-ns 1000

system: $(BUILT) extract
	signoff sim signoff/correlator.toml system --corner typ

pytest: $(BUILT)
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first one fails, and either failing fails the target.
# signoff records no commit, so the one taken before the run is written into the run's folder after it
# (signoff empties the folder first), where the noise record and the datasheet plots read it
SIGNOFF_RUN := build/signoff/correlator
signoff: $(BUILT) extract
	revision=$$(git describe --always --dirty); status=0; signoff run signoff/correlator.toml || status=$$?; \
	if [ -d $(SIGNOFF_RUN) ]; then echo "$$revision" > $(SIGNOFF_RUN)/revision; fi; \
	signoff run signoff/corr_mult.toml || status=$$?; exit $$status

test: pytest signoff

# a run that fails leaves no figure, and the record lists it, so the exit status of signoff is not used here
crossings: $(BUILT) extract
	mkdir -p build
	-$(CROSSINGS) > build/crossings.log 2>&1
	$(PYTHON) -m crossings.record crossings/crossings.toml build/crossings doc/crossings.md --command "make crossings ($(CROSSINGS))" \
		--revision "$$(git describe --always --dirty)"

# outside ci: records made with the model from a model bench run at typ, and the bench's accuracy
# against a tighter run at slow_cold
MODEL_RECORDS := build/signoff/model_records
model-records: extract | venv
	signoff sim signoff/correlator.toml model --corner typ --out $(MODEL_RECORDS)
	signoff sim signoff/correlator.toml offsets --corner typ --samples 16 -j 2 --out $(MODEL_RECORDS)_offsets
	$(PYTHON) -m model.records $(MODEL_RECORDS)/spec/model/typ $(MODEL_RECORDS)_offsets/spec/offsets doc/model_records.md \
		--command "make model-records" --revision "$$(git describe --always --dirty)"

model-accuracy: extract | venv
	signoff sim signoff/correlator.toml model --corner slow_cold --out build/signoff/model_accuracy
	$(PYTHON) -m model.accuracy build/signoff/model_accuracy/spec/model/slow_cold doc/model_accuracy.md --command "make model-accuracy" \
		--revision "$$(git describe --always --dirty)"

# the datasheet's plots, drawn from the runs that make signoff leaves
.PHONY: datasheet-plots
datasheet-plots: | venv
	$(PYTHON) -m measure.datasheet_plots $(SIGNOFF_RUN) doc --command "make signoff (signoff run signoff/correlator.toml)" \
		--revision "$$(cat $(SIGNOFF_RUN)/revision)"

clean:
	rm -rf build

# the kit's PCell library writes each preprocessed module to the temporary folder under a fixed
# name and deletes it after loading, so two runs sharing one folder delete each other's files;
# each run gets a folder of its own in build/tmp
SCRATCH = mkdir -p $(CURDIR)/build/tmp && scratch=$$(mktemp -d $(CURDIR)/build/tmp/$(1).XXXXXX) && status=0 && \
	TMPDIR=$$scratch $(2) || status=$$?; rm -rf "$$scratch"; exit $$status
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# the routed logic and its figures, as the flow bench runs it
.PHONY: flow
flow:
	flow/run.sh build/flow

.PHONY: layout layout-png extract
layout:
	$(call SCRATCH,layout,$(KLAYOUT) -r layout/corr_mult.py)

layout-png: layout
	$(call SCRATCH,png,$(KLAYOUT) -r layout/corr_mult_png.py)

extract: layout | venv
	$(call SCRATCH,extract,$(PYTHON) layout/corr_mult_extract.py corr_mult_core corr_mult_cmfb)

# outside ci as well: the noise estimate from .noise at the three corners, and its record, which takes
# the aligned outputs from the system bench of the last make signoff
NOISE := signoff sim signoff/correlator.toml noise --corner typ,slow_cold,fast_hot -j 2 --out build/signoff/noise
.PHONY: noise
noise: extract | venv
	$(NOISE)
	$(PYTHON) -m measure.noise_record build/signoff/noise/spec/noise doc/noise.md --command "make noise ($(NOISE))" \
		--revision "$$(git describe --always --dirty)" --system $(SIGNOFF_RUN)

# outside ci as well: the system and trim benches' settings against tight ones at slow_cold and typ,
# with two mismatch samples at typ for the quiet burst's offset
SETTINGS := signoff sim signoff/correlator.toml settings --corner slow_cold,typ -j 2 --out build/signoff/settings
SETTINGS_SAMPLES := signoff sim signoff/correlator.toml settings --corner typ --samples 2 -j 2 --out build/signoff/settings_samples
.PHONY: settings-check
settings-check: $(BUILT) extract
	$(SETTINGS)
	$(SETTINGS_SAMPLES)
