NGSPICE = ngspice
DECKS = case1_selector case2_fit case2_fit_kit case3_bodies

case1_selector = v_x_end_phi1_planned fb_step_planned fb_sign_planned v_x_end_phi1_fixed fb_step_fixed fb_sign_fixed
case2_fit = true_err_pct fit_err_pct xfb_err_pct
case2_fit_kit = true_err_pct_unit fit_err_pct_unit xfb_err_pct_unit true_err_pct_planned fit_err_pct_planned xfb_err_pct_planned
case3_bodies = i_fb_wells_fixed charge_share_wells_fixed i_fb_bodies_on_fb charge_share_bodies_on_fb i_fb_mirror_bodies_on_fb charge_share_mirror_bodies_on_fb

.PHONY: all clean $(DECKS)
.NOTPARALLEL:

all: $(DECKS)

# ngspice -b exits 0 after most errors in a control section, so the log is read
$(DECKS):
	@$(NGSPICE) -b $@.spice > $@.log 2>&1 || { tail -5 $@.log; echo "$@: ngspice failed"; exit 1; }
	@if grep -inE '^ *error|fatal|checkvalid|no such' $@.log; then echo "$@: ngspice error"; exit 1; fi
	@for name in $($@); do grep -q "^$$name = " $@.log || { echo "$@: no figure $$name"; exit 1; }; done
	@echo "$@"; grep -E '^[a-z0-9_]+ = ' $@.log | sed 's/^/  /'

clean:
	rm -f $(DECKS:=.log)
