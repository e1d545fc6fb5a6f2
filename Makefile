PYTHON ?= .venv/bin/python
CORNER ?= typical

.PHONY: setup test loop loop-behavioural signoff clean

setup:
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

bench-%:
	$(PYTHON) -m jingle_ramp.run $* --corner $(CORNER)

clean:
	rm -rf build
