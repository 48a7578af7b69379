.PHONY: flow

flow:
	python3 -m benches.flow
