# TRIM ENGINE FLOW
.PHONY: trim-flow

trim-flow:
	sh flow/trim_flow.sh
