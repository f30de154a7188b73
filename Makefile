SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF_FLAGS ?=
CELLS := $(shell echo 'source prims/load.tcl; puts [prim::sets::names]' | tclsh)
ifeq ($(strip $(CELLS)),)
$(error prims/sets.tcl gave no test cell: the primitive library does not load in tclsh)
endif
PRIMS := $(wildcard prims/*.tcl)
BLOCKS := sampler bootswitch phases
LAYOUTS := bootswitch phases sampler
RINGCHECK_CELLS := $(CELLS) $(LAYOUTS)

.PHONY: all views test signoff ringcheck primcheck symmetry sizing devices stress probes clean
all: views signoff

views: $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/spice/%.spice) $(BLOCKS:%=build/spice/%.spice) $(LAYOUTS:%=build/mag/%.mag)

build/mag/%.mag: $(PRIMS)
	@mkdir -p build/mag build/log
	CELL=$* OUT=build/mag $(MAGIC) prims/build.tcl </dev/null >build/log/$*.build.log 2>&1 || { cat build/log/$*.build.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written"; exit 1; }

$(LAYOUTS:%=build/mag/%.mag): build/mag/%.mag: sampler/layout.tcl sampler/params.tcl sampler/%.spice sampler/probed.txt benches/probes.tcl $(PRIMS)
	@mkdir -p build/mag build/log
	CELL=$* OUT=build/mag $(MAGIC) sampler/layout.tcl </dev/null >build/log/$*.layout.log 2>&1 || { cat build/log/$*.layout.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written"; exit 1; }

# the sampler places the two blocks as they were built
build/mag/sampler.mag: build/mag/bootswitch.mag build/mag/phases.mag

build/spice/%.spice: $(PRIMS)
	@mkdir -p build/spice
	tclsh prims/netlist.tcl $* >$@.tmp && mv $@.tmp $@

$(BLOCKS:%=build/spice/%.spice): build/spice/%.spice: sampler/%.spice $(wildcard sampler/*.spice) sampler/params.tcl sampler/netlist.tcl $(PRIMS)
	@mkdir -p build/spice
	tclsh sampler/netlist.tcl $* >$@.tmp && mv $@.tmp $@

signoff:
	signoff run signoff/sampler.toml $(SIGNOFF_FLAGS)

# Magic ends with status 0 when a script does not parse, so a pass also needs its line.
ringcheck: $(RINGCHECK_CELLS:%=build/mag/%.mag)
	@mkdir -p build/log
	@for cell in $(RINGCHECK_CELLS); do \
		log=build/log/$$cell.ringcheck.log; \
		MAG=build/mag/$$cell.mag $(MAGIC) checks/ringcheck.tcl </dev/null >$$log 2>&1; status=$$?; \
		grep '^ringcheck:' $$log || cat $$log; \
		if [ $$status -eq 0 ] && ! grep -q "^ringcheck: $$cell passed (" $$log; then \
			echo "ringcheck: $$cell gave no verdict"; status=2; \
		fi; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# Every block is checked before the worst status is returned.
primcheck: $(LAYOUTS:%=build/mag/%.mag)
	@mkdir -p build/log
	@worst=0; for cell in $(LAYOUTS); do \
		log=build/log/$$cell.primcheck.log; \
		MAG=build/mag/$$cell.mag $(MAGIC) checks/primcheck.tcl </dev/null >$$log 2>&1; status=$$?; \
		grep '^primcheck:' $$log || cat $$log; \
		if [ $$status -eq 0 ] && ! grep -q "^primcheck: $$cell passed (" $$log; then \
			echo "primcheck: $$cell gave no verdict"; status=2; \
		fi; \
		[ $$status -le $$worst ] || worst=$$status; \
	done; exit $$worst

symmetry: views
	signoff extract signoff/sampler.toml sampler
	tclsh checks/symmetry.tcl build/extracted/sampler.spice

sizing: views
	signoff extract signoff/sampler.toml switch_mid dnwtub_mid caparray_mid bootswitch
	tclsh sizing/report.tcl >doc/sizing.rst.tmp && mv doc/sizing.rst.tmp doc/sizing.rst

devices:
	tclsh sizing/devices.tcl

stress: build/spice/sampler.spice
	tclsh benches/stress.tcl build/spice/sampler.spice $(wildcard benches/*.sp)

probes:
	tclsh benches/probes.tcl $(wildcard benches/*.sp) >sampler/probed.txt.tmp && mv sampler/probed.txt.tmp sampler/probed.txt

test: views
	tclsh tests/run.tcl
	$(MAKE) ringcheck
	$(MAKE) primcheck
	$(MAKE) symmetry
	$(MAKE) all

clean:
	rm -rf build
