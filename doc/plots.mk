PLOT_RUNS := build/plots
PLOT_JOBS ?= 4

.PHONY: plots

# DATASHEET CURVES
# Every run gets its own --out folder, because signoff sim empties its output
# folder first and the second corner of a bench would wipe the first. The
# folder is removed before the run, so that a run that never starts leaves
# nothing stale behind.
#
# sim's exit status is not used. --corner moves every row of a bench to the
# corner given, so tran at ss_hot misses the gain row that holds at tt alone
# and exits 1 on a good run. The rows are judged by signoff run, and the
# generator fails on a run folder that is missing, holds a failed run or
# disagrees with what its bench printed.
define plot_run
	rm -rf $(PLOT_RUNS)/$(1).$(2)
	-signoff sim $(CONFIG) $(1) --corner $(2) --out $(PLOT_RUNS)/$(1).$(2) -j $(3)
endef

plots: layout
	$(call plot_run,ac,tt,1)
	$(call plot_run,ac,ss_hot,1)
	$(call plot_run,loop,ff_hot,1)
	$(call plot_run,tran,tt,1)
	$(call plot_run,tran,ss_hot,1)
	$(call plot_run,offset,tt,$(PLOT_JOBS))
	$(call plot_run,wake,tt,1)
	$(call plot_run,wake,ss_hot,1)
	$(call plot_run,settle,tt,1)
	$(call plot_run,settle,ss_hot,1)
	$(PYTHON) doc/plot_curves.py --runs $(PLOT_RUNS) --out doc
