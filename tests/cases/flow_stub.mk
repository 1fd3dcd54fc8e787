# Stand-in for the stock flow's Makefile in the flow script's tests

REPORTS := $(WORK_HOME)/reports/sky130hd/dwa_encoder/base
LOGS := $(WORK_HOME)/logs/sky130hd/dwa_encoder/base

finish:
	@echo "Running synth.tcl, stage 1_synth"
	@mkdir -p $(REPORTS) $(LOGS)
	@if [ -n "$(STUB_SLACK)" ]; then cp $(STUB_SLACK) $(REPORTS)/6_corner_slack.rpt; fi
	@if [ -n "$(STUB_ROUTE)" ]; then cp $(STUB_ROUTE) $(LOGS)/5_2_route.log; fi
	@if [ -n "$(STUB_FINAL)" ]; then echo "Report metrics stage 6, finish..." > $(LOGS)/6_report.log; fi
	@exit $(STUB_STATUS)
