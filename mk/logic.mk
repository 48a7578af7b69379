.PHONY: logic

logic:
	python3 -m benches.logic
