Control logic (not built yet)
=============================

The control logic is not written yet. Until it lands, the closed-loop and delay-line testbenches
hold its register outputs (slope code, Select, ``pd_en``, ``preset``, ``code_chg`` and the duty
code) with kit tie cells and kit buffers driven by stepped bench sources, as the README's
testbench conditions say. This page holds the rules that its description must carry, taken from
the architecture's start-up sequence and from the project's design review, so that they are not
lost before the logic is written. Each rule names the case in the design review that asks for it
and the test that is to cover it; those tests stand in ``signoff/pending`` with the logic.

Sequence
--------

After reset the logic holds ``preset`` (``vctrl`` at ``vinit``), ``pd_en`` low and Select high,
and searches the slope code: it finds the largest code whose ramp misses ``vref_amp`` in five
trials of two logic cycles each, and ends one code above it. A search that reaches 31 with no Hit
stops at 31 and sets the error bit. The logic then releases ``preset`` and raises ``pd_en``. On a
synchronised ``max`` or ``min`` it runs the Select-change sequence below. Lock is declared after
8 consecutive in-window samples of the lock detector, and lost after 4 out-of-window samples or a
Select change.

Rules
-----

**One Select-change sequence for every source (review case S3).** Every change of Select, whether
it comes from ``max`` or ``min``, from the mode register or from the debug Select value, runs the
same sequence: drop ``pd_en``, preset ``vctrl`` to ``vinit`` for two logic cycles, toggle Select,
wait until the new edges have passed the tree replica to ``ck_fb``, and raise ``pd_en`` again.
A change written through the debug register while the detector is armed must not reach the
polarity switch directly. Test: a logic testbench case that writes the debug Select value with
the detector armed and checks that ``pd_en`` falls before Select moves and that the loop relocks.

**A ramp without a rise crossing counts as max (review case S2).** When a ramp ends without its
rise comparator firing (``vctrl`` above the ramp's top, for instance after the temperature has
moved since the only slope search), that cycle's detector comparison is blocked and the cycle is
treated as ``max``, which starts the Select-change sequence. A missing ``dll_out`` edge must
never reach the detector as a late edge. The same rule goes into the loop model. Tests: a model
case that calibrates the slope at one temperature extreme and runs at the other, and a logic
testbench case with the rise comparator held silent.

**Hold-off after a Select change (architecture, start-up sequence).** Further changes wait 8 logic
cycles from ``pd_en`` rising and then act on any ``max`` or ``min`` still present. Test: the
logic testbench, and the planted fault that removes the hold-off.

**Slope override (design review R11).** A slope code written over the searched one holds Select,
and the datasheet warns that a code far from the searched one shrinks the range or stops the
rise comparator. Test: the logic testbench with overrides of 0, k-2, k+4 and 31.
