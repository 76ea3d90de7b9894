PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rxfe.toml
CORE := signoff/rxfe_core.toml
RX := signoff/rxfe_rx.toml
RECORDS := benches/records.toml
CORNERS := tt ss_cold ss_hot ff_cold
CROSSINGS := ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_hot_high
GDS := build/gds/rxfe_lna_core.gds
MIXGDS := build/gds/rxfe_mixer_core.gds
MIXCORE := signoff/rxfe_mixer_core.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: deps test chain receiver density layout rules signoff pending trim-mc temp-sweep strap-trim strap-noise compression crossings supply-transfer operating-point model-params model-compression model-trim flow bench-times mixer-noise gain-plot vce-limit mixer2-alone ripple-1mhz clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

# main job: the whole chain in the low-power range at typical
chain: layout
	$(SIGNOFF) sim $(CONFIG) chain_lp --corner tt

# the receiver to baseband in the low-power range at typical
receiver: layout
	$(SIGNOFF) sim $(RX) rx_bb --corner tt

# input device sizing, then the chosen network at every corner
density: deps layout
	$(PYTHON) scripts/density.py --corner $(CORNERS)
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) lna_sp --corner $$corner || exit 1; \
		$(SIGNOFF) sim $(CONFIG) lna_iip3 --corner $$corner || exit 1; \
	done

layout: deps $(GDS) $(MIXGDS)

$(GDS): layout/rxfe_lna_core.py layout/kitdraw.py layout/rule_margins.py ip/rxfe_lna_core.spice ip/rxfe_lna.spice ip/rxfe_bias.spice
	$(PYTHON) layout/rxfe_lna_core.py

$(MIXGDS): layout/rxfe_mixer_core.py layout/kitdraw.py layout/rule_margins.py ip/rxfe_mixer_core.spice ip/rxfe_mixer.spice ip/rxfe_lobuf.spice
	$(PYTHON) layout/rxfe_mixer_core.py

# latch-up tie distance and wide-line spaces of the drawn cores
rules: layout
	$(PYTHON) layout/rule_margins.py $(GDS)
	$(PYTHON) layout/rule_margins.py $(MIXGDS)

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(MIXCORE)
	$(SIGNOFF) run $(RX)

pending:
	cat signoff/pending

# records outside CI

# production trim over 300 fixed-seed mismatch samples
trim-mc: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 300 --out build/records/trim-mc
	$(PYTHON) scripts/trim_search.py worst build/records/trim-mc/spec/values.csv signoff/rxfe.limits.toml

# the extracted core with both straps' resistance in series, trimmed at typical and its lp noise figure at ss_hot;
# STRAP_ARGS="--emit 6.4 --base 36" puts in other values, and JOBS limits the cores of each run
STRAPS := build/records/straps
define strap_netlist
	$(SIGNOFF) extract $(CORE) rxfe_lna_core
	$(PYTHON) scripts/strap_netlist.py build/extracted/rxfe_lna_core.spice $(GDS:.gds=.straps.json) $(STRAPS)/rxfe_lna_core.spice \
		--config $(STRAPS)/rxfe.toml $(CONFIG) --config $(STRAPS)/rxfe_core.toml $(CORE) $(STRAP_ARGS)
endef

strap-trim: layout
	$(strap_netlist)
	$(SIGNOFF) sim $(STRAPS)/rxfe.toml trim --corner tt $(if $(JOBS),-j $(JOBS)) --out build/records/strap-trim

strap-noise: layout
	$(strap_netlist)
	$(SIGNOFF) sim $(STRAPS)/rxfe_core.toml lna_noise --corner ss_hot $(if $(JOBS),-j $(JOBS)) --out build/records/strap-noise

# vcclna current from -40 to 85 C with the codes found at 27 C and 1.5 V
temp-sweep: layout
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --at temp=-40,-15,10,35,60,85 --out build/records/temp-sweep > build/records/temp-sweep.txt
	$(PYTHON) scripts/trim_search.py held build/records/temp-sweep.txt

# input 1 dB compression of the chain in both ranges at typical
compression: layout
	$(SIGNOFF) sim $(RECORDS) compression --corner tt --at rng=0,1 --out build/records/compression

# each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim $(RECORDS) band lna_sp lna_noise lna_iip3 bias_loop supply_step vce trim --samples 0 --corner $$corner --out build/records/crossings/$$corner || exit 1; \
	done

# supply to vcclna current transfer from 1 kHz to 1 GHz in both ranges
supply-transfer: layout
	$(SIGNOFF) sim $(RECORDS) supply_transfer --corner tt --out build/records/supply-transfer

# q1 current and the split of the lo buffer tail
operating-point: layout
	$(SIGNOFF) sim $(RECORDS) operating_point --corner tt --out build/records/operating-point

# model parameters of the typical corner, kept for the control logic's testbench
model-params: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/records/model
	cp build/records/model/spec/model/tt/model_params.txt model/params_tt.txt

# compression and intercept of the model over every range and code at typical
model-compression:
	mkdir -p build/records
	iverilog -g2012 -o build/records/model_compression.vvp model/rxfe_model.sv benches/model_compression.sv
	vvp -n build/records/model_compression.vvp +model_params=model/params_tt.txt > build/records/model-compression.txt
	cat build/records/model-compression.txt

# production trim over 100000 model samples, the dac spread fitted to 30 mismatch samples of the trim bench
model-trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 --out build/records/model-trim
	$(PYTHON) scripts/model_trim.py build/records/model-trim/spec/trim > build/records/model-trim/spread.txt
	iverilog -g2012 -o build/records/model_trim.vvp model/rxfe_model.sv benches/model_trim.sv
	vvp -n build/records/model_trim.vvp +model_params=model/params_tt.txt +samples=100000 +seed=1 \
		$$(tail -n 1 build/records/model-trim/spread.txt) > build/records/model-trim.txt
	cat build/records/model-trim.txt

# control logic through the stock OpenROAD flow, into build/ctrl_flow
flow:
	bash benches/ctrl_flow.sh

# if sidebands from supply ripple at 1 MHz on vcclna and 2 MHz on vcc, both ranges at typical; the
# window opens after 160 if periods, because the fit of a 1 us window cannot follow the first settling
ripple-1mhz: layout
	for range in 0 1; do \
		$(SIGNOFF) sim $(RECORDS) supply_ripple --corner tt --at nlna=644 --at first=160 --at rng=$$range --out build/records/ripple-1mhz-$$range || exit 1; \
	done

# mixer noise figure estimate from .noise with the switch pair frozen, both ranges at typical
mixer-noise: layout
	$(SIGNOFF) sim $(RECORDS) mixer_noise --corner tt --at rng=0,1 --out build/records/mixer-noise

# rf level at which the largest hbt vce reaches 1.6 V, one tone with the lo on, both ranges at 1.6 V
vce-limit: layout
	for corner in tt ff_cold ff_wcs_cold; do \
		$(SIGNOFF) sim $(RECORDS) vce_limit --corner $$corner --at vdd=1.6 --out build/records/vce-limit/$$corner || exit 1; \
	done

# lp conversion gain at both band edges and the centre at -40, 27 and 85 C, into doc/gain_band_temp.png
gain-plot: deps layout
	$(SIGNOFF) sim $(CONFIG) band --corner tt --at fif=638meg,644meg,650meg --at temp=-40,27,85 --out build/records/gain-plot
	$(PYTHON) scripts/plot_gain.py build/records/gain-plot/spec/values.csv doc/gain_band_temp.png --run "make gain-plot"

# wall time of each bench in the last signoff run of both configurations
# the i/q mixer alone with ideal phases, its gain, i/q balance and switch resistance
mixer2-alone:
	$(SIGNOFF) sim $(RECORDS) mixer2_alone --corner tt --out build/records/mixer2-alone

bench-times:
	$(PYTHON) scripts/bench_times.py build/signoff/rxfe/spec
	$(PYTHON) scripts/bench_times.py build/signoff/rxfe_core/spec
	$(PYTHON) scripts/bench_times.py build/signoff/rxfe_rx/spec

clean:
	rm -rf build
