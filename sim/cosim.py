"""The control logic inside an ngspice deck, through d_cosim and Icarus."""

import subprocess
from pathlib import Path

from . import corners

RTL = corners.ROOT / "rtl" / "dll_ctrl.sv"
TOP = "dll_ctrl_cosim"

# nets of the IP that the logic reads, and of the bench (reset and configuration registers)
IP_INPUTS = ["clk_logic", "hit_s", "max_s", "min_s", "miss_s", "early", "late"]
BENCH_INPUTS = (["rst"] + [f"duty_reg{index}" for index in range(3)]
                + [f"mode_reg{index}" for index in range(2)] + ["sel_value_reg"]
                + [f"slope_reg{index}" for index in range(6)])

# register outputs into the IP, then status for the bench to read
IP_OUTPUTS = ([f"code{index}" for index in range(5)]
              + ["band", "sel", "pd_en", "preset", "code_chg"]
              + [f"duty{index}" for index in range(3)])
STATUS = [f"status{index}" for index in range(6)]

# the logic's output after a clock edge: a kit flop's clock to output, about 100 ps
COSIM_DELAY = 100e-12
ADC_DELAY = 5e-12
DAC_EDGE = 40e-12

# ports of dll_ctrl; a vector is carried by scalar nets NAME0, NAME1, ...
CORE_PORTS = ["clk", "rst", "hit_s", "max_s", "min_s", "miss_s", "early", "late", "duty_reg",
              "mode_reg", "sel_value_reg", "slope_reg", "code", "band", "sel", "pd_en", "preset",
              "code_chg", "duty", "status"]
VECTORS = {"code": 5, "duty": 3, "status": 6, "duty_reg": 3, "mode_reg": 2, "slope_reg": 6}


class CosimError(RuntimeError):
    pass


def wrapper_text(parameters=None):
    """A module with scalar ports in the order that the deck's d_cosim instance lists them."""
    ports = ([f"    input  wire {net}" for net in IP_INPUTS + BENCH_INPUTS]
             + [f"    output wire {net}" for net in IP_OUTPUTS + STATUS])
    bindings = []
    for name in CORE_PORTS:
        if name in VECTORS:
            bits = ", ".join(f"{name}{index}" for index in reversed(range(VECTORS[name])))
            bindings.append(f"        .{name}({{{bits}}})")
        else:
            bindings.append(f"        .{name}({'clk_logic' if name == 'clk' else name})")
    overrides = ", ".join(f".{name}({value})" for name, value in (parameters or {}).items())
    instance = f"    dll_ctrl #({overrides}) core (" if overrides else "    dll_ctrl core ("
    lines = ["`timescale 1ns/1ps", "", f"module {TOP} (", ",\n".join(ports), ");", "",
             instance, ",\n".join(bindings), "    );", "", "endmodule", ""]
    return "\n".join(lines)


def compile_logic(folder, rtl=RTL, parameters=None):
    """Compile the logic and its wrapper with iverilog into folder; returns the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{TOP}.sv"
    wrapper.write_text(wrapper_text(parameters))
    image = folder / "dll_ctrl.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(wrapper),
                             str(rtl)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed on {rtl}:\n{result.stderr}")
    return image


def fragment(folder, supply="vddb", ground="0", rtl=RTL, parameters=None, name="logic"):
    """Deck lines that run the logic on the IP's nets, compiled into folder.

    The IP's outputs are each loaded by a kit buffer whose output is read by an adc_bridge.
    Bench nets (rst and the configuration registers) are read directly. The logic's register
    outputs drive the IP through dac_bridge into kit buffers on supply, so the IP sees kit-cell
    edges; status comes out on analog nets through dac_bridge alone, for the bench to read.
    """
    image = compile_logic(folder, rtl, parameters).resolve()
    lines = ["* control logic in Icarus through d_cosim"]

    # inputs
    digital_inputs = []
    for net in IP_INPUTS:
        lines.append(f"x{name}_load_{net} {name}_in_{net} {net} {supply} {ground} sg13g2_buf_1")
        digital_inputs.append((f"{name}_in_{net}", f"{name}_d_{net}"))
    for net in BENCH_INPUTS:
        digital_inputs.append((net, f"{name}_d_{net}"))
    analog = " ".join(source for source, _ in digital_inputs)
    digital = " ".join(target for _, target in digital_inputs)
    lines.append(f"a{name}_adc [{analog}] [{digital}] {name}_adc")
    lines.append(f".model {name}_adc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} "
                 f"rise_delay={ADC_DELAY:g} fall_delay={ADC_DELAY:g})")

    # logic
    outputs = IP_OUTPUTS + STATUS
    lines.append(f"a{name} [{digital}] [{' '.join(f'{name}_d_{net}' for net in outputs)}] "
                 f"{name}_model")
    # ngspice lower-cases the model line, so a folder with capitals breaks an absolute path;
    # the deck runs in its own folder, where the image is
    lines.append(f".model {name}_model d_cosim simulation=\"ivlng\" sim_args=[\"{image.name}\"] "
                 f"delay={COSIM_DELAY:g}")

    # outputs
    lines.append(f"a{name}_dac [{' '.join(f'{name}_d_{net}' for net in outputs)}] "
                 f"[{' '.join(f'{name}_out_{net}' for net in IP_OUTPUTS)} {' '.join(STATUS)}] "
                 f"{name}_dac")
    lines.append(f".model {name}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} "
                 f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g})")
    for net in IP_OUTPUTS:
        lines.append(f"x{name}_drive_{net} {net} {name}_out_{net} {supply} {ground} sg13g2_buf_1")
    return lines
