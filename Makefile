# sicrx build and test targets

.PHONY: all fsm fsm-bench test closed-loop closed-loop-phase15 signoff layout wiring lump crossed-corners \
	codemap-rc clean

all: fsm

fsm:
	$(MAKE) -s -C tb build

fsm-bench:
	$(MAKE) -s -C tb bench

test:
	python3 -m pytest -q tests

closed-loop:
	signoff sim signoff/sicrx.toml closed_loop --corner tt

# Closed loop with the transmitter 15 degrees ahead of lo_tx, a transmit delay that the radio does not
# trim; outside CI
closed-loop-phase15:
	signoff sim signoff/sicrx.toml closed_loop --corner tt --at tx_lead=15 --out build/closed_loop_phase15

signoff:
	signoff run signoff/sicrx.toml

# Draw the canceller, extract it and reduce the extraction for simulation.
layout:
	python3 layout/canceller.py
	signoff extract layout/extract.toml canceller
	python3 layout/reduce.py build/extracted/canceller.spice build/layout/canceller_sim.spice

# Extract the drawn canceller with its wire resistance and report each net class against its budget.
wiring:
	signoff extract layout/extract_rc.toml canceller --to build/extracted_rc --out build/signoff/extract_rc
	python3 layout/wiring.py build/extracted_rc/canceller.spice

# The channel nets' wire resistance lumped into one arm a terminal, a candidate netlist for every
# bench (doc/wiring.rst); outside CI, because the closed loop's operating point fails on it
lump: wiring
	python3 layout/lump.py build/extracted_rc/canceller.spice build/layout/canceller_lump.spice --nets $(CHANNEL_NETS)

# Crossed corners, outside CI
CROSSED_CORNERS = ss_cold_plow ss_hot_1v62 ss_hot_1v98 ff_hot_1v62 ff_cold_phigh tt_phigh tt_plow
CROSSED_BENCHES = rf cancel startup noise lo_gen tia comparator
CROSSED_RUNS = $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),crossed/$(bench)/$(corner)))
crossed_options_rf = --at flo=400e6
crossed_options_comparator = --samples 0
crossed_bench = $(word 1,$(subst /, ,$*))
crossed_corner = $(word 2,$(subst /, ,$*))
crossed_dir = build/crossed/$(crossed_bench)_$(crossed_corner)

# The runs are listed with the long benches first, so that the short ones fill the tail. -k lets every
# run finish and still fails the target when one of them failed.
crossed-corners:
	rm -rf build/crossed
	mkdir -p build/crossed
	$(MAKE) -k -j 4 --no-print-directory $(CROSSED_RUNS)
	@echo "crossed-corners: all $(words $(CROSSED_RUNS)) runs printed their figures"

.PHONY: $(CROSSED_RUNS)

# The log is written beside the folder and moved in afterwards, because signoff empties --out first.
# SICRX_JOBS=1 keeps the command benches to one ngspice run each, as the four slots assume.
$(CROSSED_RUNS): crossed/%:
	@mkdir -p build/crossed
	@echo "crossed: $(crossed_bench) at $(crossed_corner) started"
	@SICRX_JOBS=1 signoff sim corners/crossed.toml $(crossed_bench) --corner $(crossed_corner) -j 1 \
		$(crossed_options_$(crossed_bench)) --out $(crossed_dir) > $(crossed_dir).log 2>&1; \
	status=$$?; \
	mkdir -p $(crossed_dir) && mv $(crossed_dir).log $(crossed_dir)/sim.log || exit 1; \
	if [ $$status -ne 0 ]; then \
		echo "crossed: $(crossed_bench) at $(crossed_corner) FAILED, exit $$status, see $(crossed_dir)/sim.log"; \
		exit 1; \
	fi; \
	if grep -q ', not measured' $(crossed_dir)/sim.log || \
		! grep -Eq '^$(crossed_bench) $(crossed_corner)[^:]*: [a-z0-9_]+=' $(crossed_dir)/sim.log; then \
		echo "crossed: $(crossed_bench) at $(crossed_corner) FAILED, figures missing in $(crossed_dir)/sim.log"; \
		exit 1; \
	fi; \
	echo "crossed: $(crossed_bench) at $(crossed_corner) done"

# Code map on the channel's wire resistance, outside CI
CHANNEL_NETS = lo0,lo1,lo2,lo3,xs,cs0,cs1,cs2,cs3,vg_ip,vg_in,vg_qp,vg_qn,vref
codemap_config_c = signoff/sicrx.toml
codemap_config_rc = corners/rc.toml
codemap_netlist_c = build/layout/canceller_sim.spice
codemap_netlist_rc = build/layout/canceller_rc.spice

# Both runs go side by side with one ngspice run each, so that their CPU times compare. The leading -
# lets the comparison report a run that gave no figures, and it fails then.
codemap-rc: layout
	signoff extract layout/extract_rc.toml canceller --to build/extracted_rc --out build/signoff/extract_rc
	python3 layout/reduce.py build/extracted_rc/canceller.spice $(codemap_netlist_rc) --keep $(CHANNEL_NETS)
	-$(MAKE) -k -j 2 --no-print-directory codemap-rc/c codemap-rc/rc
	python3 layout/compare_codemap.py build/codemap_c build/codemap_rc

.PHONY: codemap-rc/c codemap-rc/rc

codemap-rc/c codemap-rc/rc: codemap-rc/%:
	@echo "codemap-rc: $* run started"
	@SICRX_JOBS=1 signoff sim $(codemap_config_$*) codemap --corner tt -j 1 \
		-D canceller_netlist=$(codemap_netlist_$*) --out build/codemap_$* > build/codemap_$*.log 2>&1; \
	status=$$?; \
	mkdir -p build/codemap_$* && mv build/codemap_$*.log build/codemap_$*/sim.log; \
	echo "codemap-rc: $* run ended with exit $$status, log in build/codemap_$*/sim.log"; \
	exit $$status

clean:
	rm -rf build
