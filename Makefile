PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

PRIMS := $(sort $(basename $(notdir $(wildcard cells/prims/*.params))))
GDS := $(PRIMS:%=build/gds/%.gds)
LIBRARY := $(wildcard lib/snofloor/*.tcl) cells/build.tcl
# the OTA's layout, built in a folder of its own, since its Magic session
# writes every cell it places, primitives too
OTA_GDS := build/ota/ota.gds
# cells signed off on their extraction with parallel fingers merged
MERGED := pair_ota mirror_ota chopper_in

.PHONY: all gds netlists merged signoff test check-rings check-pair check-passives check-sizing check-switches check-injection check-clock check-res-tc compare-merged offset-terms clean

all: signoff

gds: $(GDS) $(OTA_GDS)

# each cell's Magic session writes its .mag views beside the GDS
build/gds/%.gds: cells/prims/%.params $(LIBRARY)
	@mkdir -p build/gds
	CELL=$* PARAMS=$< OUT=build/gds $(MAGIC) cells/build.tcl > build/gds/$*.log 2>&1 \
		|| { tail -20 build/gds/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

$(OTA_GDS): cells/ota/layout.tcl cells/ota/design.tcl $(wildcard cells/prims/*.params) $(LIBRARY)
	@mkdir -p build/ota
	@rm -f $@
	OUT=build/ota $(MAGIC) cells/ota/layout.tcl > build/ota/ota.log 2>&1 \
		|| { tail -20 build/ota/ota.log; exit 1; }
	@test -s $@ || { echo "no GDS written for ota"; exit 1; }

# typed-out schematics, which are committed beside their scripts
netlists:
	tclsh cells/ota/netlist.tcl
	tclsh cells/prims/res_schematics.tcl
	tclsh cells/ota/sizing.tcl

# signoff's own extraction (an empty merged takes the project's netlists
# away), then the merge of its parallel fingers
merged: gds
	signoff extract signoff/prims.toml $(MERGED) -D merged=
	signoff extract signoff/ota.toml ota -D merged=
	@for cell in $(MERGED) ota; do \
		tclsh cells/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

signoff: gds netlists merged
	signoff run signoff/prims.toml
	signoff run signoff/ota.toml

check-rings: gds
	$(PYTHON_EXE) checks/guard_rings.py $(GDS) $(OTA_GDS)

test:
	tclsh tests/run.tcl

clean:
	rm -rf build

# the pair's offset sigma and gm/ID against Pelgrom and the kit's own device
check-pair:
	tclsh checks/pair_char.tcl build/signoff/prims/spec/values.csv

# the passive cells' capacitance, resistance and ratio sigma against hand figures
check-passives:
	tclsh checks/passives.tcl build/signoff/prims/spec/values.csv

# the OTA's hand analysis against its schematic at tt and fs_hot_lv, whose
# bench rows signoff sim runs here, since signoff run reads the extraction;
# TERMS=build/offset_terms/runs.csv adds the load's square coefficient
# against the offset-terms study
SIZING_BENCHES := loop noise current step
check-sizing:
	@mkdir -p build/sizing
	@echo "row,where,value,unit,netlist" > build/sizing/schematic.csv
	@for corner in tt fs_hot_lv; do for bench in $(SIZING_BENCHES); do \
		signoff sim signoff/ota.toml $$bench --schematic --corner $$corner > build/sizing/$$bench.$$corner.out 2>&1 \
			|| { tail -20 build/sizing/$$bench.$$corner.out; exit 1; }; \
		tail -n +2 build/signoff/ota.sim.$$bench/spec/values.csv >> build/sizing/schematic.csv || exit 1; \
	done; done
	tclsh checks/sizing.tcl build/sizing/schematic.csv $(if $(TERMS),-terms $(TERMS))

# the offset terms of the OTA's schematic: a source in series with one gate of
# each matched group, at -5 to +5 mV, at tt, ss_cold_lv and fs_hot_lv
offset-terms: netlists
	tclsh bench/offset_terms.tcl tt ss_cold_lv fs_hot_lv

# the choppers' on-resistance and the mirrors' ratio sigma against hand figures
check-switches:
	tclsh checks/switches.tcl build/signoff/prims/spec/values.csv

# chopper_in's injected charge against its switches' channel charge and
# against one edge of its extracted netlist
check-injection:
	tclsh checks/injection.tcl build/signoff/prims/spec/values.csv -netlist build/signoff/prims/netlists/chopper_in.spice

# the clock driver's gap, edge time and phase widths against a lumped model of its stages
check-clock:
	tclsh checks/clock.tcl build/signoff/prims/spec/values.csv

# res_unit's temperature slope with the kit's libs.tech/ngspice library against a hand figure from that library, the row's band reported
check-res-tc:
	tclsh checks/res_tc.tcl build/signoff/prims/netlists/res_unit.spice

# the merged extraction against signoff's own unmerged one at tt, one sim of
# each bench a side with the same seeds: nominal rows within 1 %, sigma rows
# within 3/sqrt(n-1) of their n samples (9.5 % at 1000, 17.3 % at 300)
COMPARE := pair:1000 mirror_ota:1000 chopper_in_ron:0 chopper_in_bias:0 chopper_in_charge:300
compare-merged: gds merged
	@rm -rf build/compare; mkdir -p build/compare
	@for side in merged unmerged; do \
		echo "row,where,value,unit,netlist" > build/compare/$$side.csv; \
		if [ $$side = unmerged ]; then define="-D merged="; else define=""; fi; \
		for run in $(COMPARE); do \
			bench=$${run%%:*}; samples=$${run##*:}; \
			signoff sim signoff/prims.toml $$bench --corner tt --samples $$samples $$define \
				> build/compare/$$side.$$bench.out 2>&1 \
				|| { tail -20 build/compare/$$side.$$bench.out; exit 1; }; \
			tail -n +2 build/signoff/prims.sim.$$bench/spec/values.csv >> build/compare/$$side.csv || exit 1; \
		done; \
	done
	tclsh checks/merge_compare.tcl build/compare/unmerged.csv build/compare/merged.csv \
		pair_gm_id 1% pair_offset_sigma 9.5% \
		mirror_ota_error 1% mirror_ota_rout 1% mirror_ota_ratio 9.5% \
		chopper_in_ron 1% chopper_in_bias 1% chopper_in_charge 17.3%
