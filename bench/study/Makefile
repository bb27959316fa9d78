PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
LIB = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
NGSPICE = ngspice
HERE := $(abspath .)
OUT := $(abspath ../../build/study)

STRUCTURES = plan tee_short tee
BENCHES = ratio isolation beta stress
CORNERS = tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot

process = $(firstword $(subst _, ,$(1)))
temp = $(if $(findstring cold,$(1)),-40,$(if $(findstring hot,$(1)),125,27))

RUNS = $(foreach s,$(STRUCTURES),$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(OUT)/$(s)/$(b)/$(c)/figures)))

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(OUT)/summary.txt

$(OUT)/summary.txt: $(RUNS)
	@for s in $(STRUCTURES); do for b in $(BENCHES); do for c in $(CORNERS); do \
		sed "s|^|$$s $$b $$c |" $(OUT)/$$s/$$b/$$c/figures; done; done; done > $@
	@cat $@

# one folder a run, so runs can go in parallel; ngspice -b exits 0 after most
# errors in a control section, so the log is read
$(OUT)/%/figures: $(HERE)/clocks.spice
	@mkdir -p $(@D)
	$(eval structure := $(word 1,$(subst /, ,$*)))
	$(eval bench := $(word 2,$(subst /, ,$*)))
	$(eval corner := $(word 3,$(subst /, ,$*)))
	@printf '%s\n' "* study of $(bench) on $(structure) at $(corner)" \
		".lib $(LIB) $(call process,$(corner))" ".temp $(call temp,$(corner))" \
		".include $(HERE)/$(structure).spice" ".include $(HERE)/$(bench).spice" ".end" > $(@D)/run.sp
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(@D)/.spiceinit
	@cd $(@D) && $(NGSPICE) -b run.sp > run.log 2>&1 || { tail -5 $(@D)/run.log; exit 1; }
	@if grep -inE '^ *error|fatal|no such|checkvalid' $(@D)/run.log; then echo "$*: ngspice error"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = ' $(@D)/run.log > $@.tmp || true
	@if [ $(bench) = stress ]; then python3 $(HERE)/../oxide.py --dir $(@D) > $(@D)/oxide.log || { cat $(@D)/oxide.log; rm -f $@.tmp; exit 1; }; \
		grep -E '^[a-z0-9_]+ = ' $(@D)/oxide.log >> $@.tmp; fi
	@test -s $@.tmp || { echo "$*: no figures"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@echo "$*: $$(tr '\n' ' ' < $@)"

clean:
	rm -rf $(OUT)
