# hawkcmp: every block in blocks/ signed off by one generic flow (flow/block.mk).
#   make signoff                 every block (the README's main command)
#   make signoff BLOCK=<cell>    one block (same as make -C blocks/<cell> signoff)
#   make test                    what CI runs (flow/test.sh): short PVT set, layout, checks, faults
#   make release                 refuses while docs/not_yet_met.md holds a row
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
ALL_BLOCKS := $(notdir $(patsubst %/Makefile,%,$(wildcard blocks/*/Makefile)))
BLOCK ?= $(ALL_BLOCKS)
BLOCKS := $(BLOCK)
$(foreach b,$(BLOCKS),$(if $(filter $(b),$(ALL_BLOCKS)),,$(error unknown block '$(b)' (blocks: $(ALL_BLOCKS)))))

.PHONY: signoff test release not-yet-met setup
# every block is signed off even when an earlier one fails (nothing lost), then the list; exit 1 if any failed
signoff: setup
	@bad=""; for b in $(BLOCKS); do echo "===== sign-off: $$b"; $(MAKE) -C blocks/$$b signoff || bad="$$bad $$b"; done; \
	  $(MAKE) not-yet-met; echo "not-yet-met: rows of $(BLOCKS) signed off in this run$(if $(filter-out $(BLOCKS),$(ALL_BLOCKS)),; of $(filter-out $(BLOCKS),$(ALL_BLOCKS)) as committed)"; \
	  if [ -n "$$bad" ]; then echo "sign-off failed:$$bad (see docs/not_yet_met.md)"; exit 1; fi
setup:
	flow/setup.sh
# the list of what is not yet met, from every block's committed sign-off rows and fault outcomes (a block not
# signed off in this run keeps its committed ones; a block without them is listed as lacking) and spec/brief_items.tsv
not-yet-met:
	tclsh flow/not_yet_met.tcl -out docs/not_yet_met.md -title "committed sign-off rows of every block (blocks/<cell>/docs/<cell>_rows.tsv; the last section says which results each holds)" -rows "$(foreach b,$(ALL_BLOCKS),blocks/$(b)/docs/$(b)_rows.tsv)" \
	  -faults "$(foreach b,$(ALL_BLOCKS),blocks/$(b)/docs/$(b)_faults.tsv)"
test:
	flow/test.sh $(BLOCKS)
release:
	tclsh flow/release.tcl -list docs/not_yet_met.md -version "$(VERSION)"
# any other target runs in the chosen block(s): make lvs BLOCK=hawkcmp_comparator
%:
	@for b in $(BLOCKS); do $(MAKE) -C blocks/$$b $@ || exit 1; done
