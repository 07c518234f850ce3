# Crold digital LDO build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS := CLK SLOW RST_N CLKC CLKR UP UPB G GF GAUX GAUXF CLKV VHI TAP_N RANGE_N

# corners of the orbit calculation: NAME=SOURCE,C_PF,UNIT_MA,AUX_RATIO[,TDC_NS,TLOOP_NS]
# A corner without its comparator and loop delays takes 0.5 and 3.5 ns.
# The first field is the source behind each unit's slope, 1.3 V + I/(dI/dVOUT) from a DC
# sweep of one unit at the corner's VIN and range code, because a conductance from VIN
# overstates the unit's slope 1.2 to 1.4 times. Unit currents from the same sweep, delays
# from CLKC to UP and to the fine count's output in the steady runs of commit ddf4bbf.
# ff_res_high takes the greatest unit current that make crossings found there and ff_cold's
# slope and delays.
ORBIT_CORNERS := ss_hot=1.676,444,0.181,2.67,0.56,3.18 ss_cold=1.741,444,0.174,2.65,0.53,3.81 \
	tt=1.935,400,0.216,2.62,0.37,2.15 ff_cold=2.252,356,0.290,2.58,0.25,1.43 \
	ff_res_high=2.252,444,0.249,2.58,0.25,1.43

# step law of make orbits, whole or quarter
LAW ?= whole
ORBIT_LAW_whole := --law whole
ORBIT_LAW_quarter := --law quarter --aux 1.25 --fine 0.5/0.25,0.525/0.2625,0.475/0.2375

# block benches run at the crossings
CROSSING_BENCHES := comparator_delay pulsegen unit_current range_sense comparator_offset timing steady

LEAVES := comparator pulsegen pass_array out_cap range_divider
NETLISTS := $(LEAVES:%=build/spice/%.spice) build/spice/dldo_logic.spice

.PHONY: all netlist logic logic_test steady step slice sweep crossings orbits test clean

all: netlist

netlist: $(NETLISTS)

logic: build/spice/dldo_logic.spice

# netlist xschem leaves
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $<
	@test -s $@

# synthesise the controller to kit cells
build/synth/dldo_logic.v: rtl/dldo_logic.sv scripts/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/spice/dldo_logic.spice: build/synth/dldo_logic.v scripts/verilog2spice.tcl
	@mkdir -p build/spice
	tclsh scripts/verilog2spice.tcl $< $(CELL_SPICE) $@ "$(LOGIC_PORTS)"

# run one full-length bench at one corner, CORNER=tt by default
CORNER ?= tt

steady: netlist
	signoff sim signoff/dldo.toml steady --corner $(CORNER)

step: netlist
	signoff sim signoff/dldo.toml step --corner $(CORNER)

# time a 2.5 us slice of the steady bench at tt
# Its figures fail, because the slice ends before the reading window.
slice: netlist
	start=$$(date +%s); signoff sim signoff/dldo.toml steady --corner tt --at tstop=2.5u --out build/signoff/slice; \
	echo "slice wall time $$(( $$(date +%s) - start )) s"

# release sweep with mismatch, every corner or CORNER=name
# The page is written before the status is returned, so misses are recorded too.
sweep: netlist
	status=0; signoff sim sweep/dldo_sweep.toml steady $(if $(JOBS),-j $(JOBS)) $(if $(filter command line,$(origin CORNER)),--corner $(CORNER)) \
		--out build/signoff/sweep || status=$$?; \
	tclsh scripts/results.tcl "Release sweep" "make sweep$(if $(filter command line,$(origin CORNER)), CORNER=$(CORNER))" \
		build/signoff/sweep/spec doc/results/sweep.md && exit $$status

# shortest bench of every block at the crossings
crossings: netlist
	status=0; signoff sim crossings/dldo_crossings.toml $(CROSSING_BENCHES) $(if $(JOBS),-j $(JOBS)) --out build/signoff/crossings || status=$$?; \
	tclsh scripts/results.tcl "Crossings" "make crossings" build/signoff/crossings/spec doc/results/crossings.md && exit $$status

# loop orbit tables of the slow mode, two jobs
orbits:
	$(if $(ORBIT_LAW_$(LAW)),,$(error LAW must be whole or quarter))
	tclsh scripts/loop_orbits.tcl $(ORBIT_LAW_$(LAW)) --load resistor,sink --loads 0.2,5,0.01 --reset 0.2,1,5 --jobs 2 $(ORBIT_CORNERS)

# controller tests in Icarus Verilog, RTL and gate netlist
logic_test: build/synth/dldo_logic.v
	tclsh tests/logic/run.tcl

test: build/synth/dldo_logic.v
	tclsh tests/run.tcl
	tclsh tests/logic/run.tcl

clean:
	rm -rf build
