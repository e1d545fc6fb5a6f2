PYTHON := .venv/bin/python
CORNER ?= typical
VENV := .venv/ready

.PHONY: setup test loop loop-r1 vcsdl vcsdl-lowcode loop-behavioural signoff plots clean

setup: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# closed loop on transistors at one corner
loop: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER)

# design review R1: ck_fb starts lagging by about 350 ps, from a shorter tree replica
loop-r1: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER) --tree-stages 2 --folder build/loop/r1/$(CORNER)

# delay against vctrl in both polarities, and a Select toggle
FREF ?= 400e6
vcsdl: $(VENV)
	$(PYTHON) -m jingle_ramp.vcsdl --corner $(CORNER) --fref $(FREF)

# design review C1: the delay line at the frequency where the high band's search ends at its
# lowest code at slow; outside CI, result recorded in doc/blocks/saw.rst
LOWCODE_FREF ?= 305e6
vcsdl-lowcode: $(VENV)
	$(PYTHON) -m jingle_ramp.vcsdl --corner $(CORNER) --fref $(LOWCODE_FREF) \
	  --folder build/vcsdl_lowcode/$(CORNER)

# design aid: BLOCKS lists the leaves replaced by behavioural stand-ins, default all
BLOCKS ?= all
loop-behavioural: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER) --behavioural $(BLOCKS)

bench-%: $(VENV)
	$(PYTHON) -m jingle_ramp.run $* --corner $(CORNER)

# figures in doc/ from the runs that make loop and make vcsdl leave at the typical corner
plots: $(VENV)
	$(PYTHON) -m jingle_ramp.plots lock build/loop/transistor/typical doc/lock_transient.png \
	  --title "closed loop on transistors, schematic, typical, 400 MHz (make loop)"
	$(PYTHON) -m jingle_ramp.plots tuning build/vcsdl_400/transistor/typical doc/tuning_400.png \
	  --title "delay against vctrl, both polarities, schematic, typical, 400 MHz (make vcsdl)"

signoff: $(VENV)
	signoff run signoff/dll.toml

clean:
	rm -rf build
