# Leaf netlists from xschem

XSCHEM          ?= xschem
XSCHEM_SRC      := xschem
XSCHEM_BUILD    := $(or $(BUILD),build)/xschem
XSCHEM_CELLS    := wts_lshift wts_sense wts_vcobias wts_vco wts_vcoout
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)
# Keep parallel runs apart: no undo files, and no bespice listener, whose TCP port they would share.
XSCHEM_TCL      := set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}

.PHONY: netlist
netlist: $(XSCHEM_NETLISTS)

$(XSCHEM_BUILD)/%.spice: $(XSCHEM_SRC)/%.sch $(XSCHEM_SRC)/%.sym $(XSCHEM_SRC)/xschemrc $(XSCHEM_SRC)/netlist.mk
	@test -n "$$PDK_ROOT" || { echo "netlist: PDK_ROOT is not set" >&2; exit 1; }
	@command -v $(XSCHEM) >/dev/null || { echo "netlist: $(XSCHEM) not found" >&2; exit 1; }
	@mkdir -p $(XSCHEM_BUILD) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) --rcfile $(XSCHEM_SRC)/xschemrc -n -s -q -x --tcl '$(XSCHEM_TCL)' -o $(XSCHEM_BUILD) $<
	@test -s $@ || { echo "netlist: xschem wrote no netlist $@" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist: $@ has no .ends" >&2; rm -f $@; exit 1; }
	@placed=$$(grep -c '^C {sky130_fd_pr/' $<); written=$$(grep -c '^X.* sky130_fd_pr__' $@); \
	  test "$$placed" -gt 0 && test "$$placed" -eq "$$written" || \
	  { echo "netlist: $@ has $$written kit devices, $< places $$placed" >&2; rm -f $@; exit 1; }
	@echo "netlist: $@ ($$(grep -c '^X.* sky130_fd_pr__' $@) kit devices)"
