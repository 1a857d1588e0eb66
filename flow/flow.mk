# =============================================================================
# flow.mk   Stock ORFS flow of the test-mode counter
# =============================================================================

.PHONY: flow

# Runs in full every time, since the stock flow does not track its SDC or
# configuration.
flow:
	bash flow/run.sh
