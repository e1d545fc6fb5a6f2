PYTHON := .venv/bin/python
CORNER ?= typical
VENV := .venv/ready

.PHONY: setup test loop loop-r1 loop-full loop-halfstep vcsdl vcsdl-lowcode signoff plots clean

setup: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, in the form that the corner uses in sign-off
loop: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER)

# the whole run on transistors with the logic from reset; outside CI, for its CPU time
loop-full: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER) --form full --folder build/loop/full/$(CORNER)

# design review R1: ck_fb starts about 350 ps late, on transistors with the logic from reset;
# outside CI, result in the design notes
loop-r1: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER) --form full --start-lag 350e-12 \
	  --folder build/loop/r1/$(CORNER)

# design review L8: the loop at half the largest time step, on the parameters that make loop
# fitted at the corner; outside CI, figures in the design notes
loop-halfstep: $(VENV)
	$(PYTHON) -m jingle_ramp.loop --corner $(CORNER) --max-step 5e-12 \
	  --params build/loop/transistor/$(CORNER)/model/params.toml \
	  --folder build/loop/halfstep/$(CORNER)

# delay against vctrl in both polarities, and a Select toggle
FREF ?= 400e6
vcsdl: $(VENV)
	$(PYTHON) -m jingle_ramp.vcsdl --corner $(CORNER) --fref $(FREF)

# design review C1: the delay line at the frequency where the high band's search ends at its
# lowest code at slow; outside CI, result recorded in doc/blocks/saw.rst
LOWCODE_FREF ?= 272e6
vcsdl-lowcode: $(VENV)
	$(PYTHON) -m jingle_ramp.vcsdl --corner $(CORNER) --fref $(LOWCODE_FREF) \
	  --folder build/vcsdl_lowcode/$(CORNER)

bench-%: $(VENV)
	$(PYTHON) -m jingle_ramp.run $* --corner $(CORNER)

# the lock detector's deck in its two parts: the sweep and its checks, then the window's edges
bench-lockdet: $(VENV)
	$(PYTHON) -m jingle_ramp.run lockdet --define window=0 --corner $(CORNER)
	$(PYTHON) -m jingle_ramp.run lockdet --define window=1 --corner $(CORNER)

# figures in doc/ from the runs that make loop and make vcsdl leave
plots: $(VENV)
	$(PYTHON) -m jingle_ramp.plots transient build/loop/transistor/typical doc/lock_transient.png \
	  --title "loop bench, typical, 400 MHz: model settling, schematic lock and step"
	$(PYTHON) -m jingle_ramp.plots lock build/loop/transistor/slow doc/lock_transient_slow.png \
	  --title "loop bench, slow, 400 MHz, run 2 on the schematic: no lock"
	$(PYTHON) -m jingle_ramp.plots tuning build/vcsdl_400/transistor/typical \
	  build/vcsdl_400/transistor/slow build/vcsdl_400/transistor/fast doc/tuning_400.png \
	  --title "delay against vctrl, both polarities, schematic, 400 MHz (make vcsdl CORNER=...)"

signoff: $(VENV)
	signoff run signoff/dll.toml

clean:
	rm -rf build
