# STOCK OPENROAD FLOW
.PHONY: flow

flow:
	bash flow/run.sh
