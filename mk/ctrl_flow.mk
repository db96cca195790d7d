.PHONY: ctrl-flow

ctrl-flow:
	scripts/ctrl_flow.sh
