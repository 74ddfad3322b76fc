from dataclasses import dataclass
from pathlib import Path

from . import spice
from .kit import SizingError
from .montecarlo import DIODE_UNITS

DEVICES = {"source": "xsource", "cascode": "xcascode", "switch": "xswitch"}
QUANTITIES = ["ids", "vgs", "vds", "vsb", "vdss", "gm", "gmb", "gds"]


@dataclass
class Stack:
    """The analog path of one unit: sizes, biases and the corner it runs at."""

    kit: str
    corner: str
    unit_w: float
    unit_l: float
    cascode_w: float
    cascode_l: float
    switch_w: float
    switch_l: float
    current_a: float
    vcas: float
    vswh: float
    vswl: float
    output_v: float

    @classmethod
    def from_sizes(cls, sizes, corner, output_v, **changes):
        unit, cascode, switch, bias = sizes["unit"], sizes["cascode"], sizes["switch"], sizes["bias"]
        values = dict(kit=sizes["target"]["kit"], corner=corner, unit_w=unit["w_um"], unit_l=unit["l_um"],
                      cascode_w=cascode["w_um"], cascode_l=cascode["l_um"], switch_w=switch["w_um"], switch_l=switch["l_um"],
                      current_a=unit["i_ua"] * 1e-6, vcas=bias.get("vcas_v"), vswh=bias.get("vswh_v"), vswl=bias.get("vswl_v"),
                      output_v=output_v)
        values.update(changes)
        unset = [name for name, value in values.items() if value is None]
        if unset:
            raise SizingError(f"the sizes give no {', '.join(unset)}")
        return cls(**values)

    def body(self, analysis):
        """A deck of the source, cascode and switch pair, the gate line from a diode of 64 units."""
        setting = spice.CORNERS[self.corner]
        return "\n".join([
            f"* unit stack at {self.corner}",
            spice.header(self.kit, setting["process"], setting["temp"]),
            f"iref 0 vbias {DIODE_UNITS * self.current_a:.6e}",
            f"xdiode vbias vbias 0 0 sg13_hv_nmos w={self.unit_w}u l={self.unit_l}u m={DIODE_UNITS}",
            f"vcas vcas 0 {self.vcas}",
            f"vswh vswh 0 {self.vswh}",
            f"vswl vswl 0 {self.vswl}",
            f"vout out 0 {self.output_v}",
            f"voff off 0 {setting['vdd']}",
            f"xsource src vbias 0 0 sg13_hv_nmos w={self.unit_w}u l={self.unit_l}u",
            f"xcascode tail vcas src 0 sg13_hv_nmos w={self.cascode_w}u l={self.cascode_l}u",
            f"xswitch out vswh tail 0 sg13_hv_nmos w={self.switch_w}u l={self.switch_l}u",
            f"xoff off vswl tail 0 sg13_hv_nmos w={self.switch_w}u l={self.switch_l}u",
            ".control", *analysis, ".endc", ".end", ""])

    def operating_point(self, folder):
        """Node voltages and each device's model quantities at the bias point."""
        lines = ["op", "let i_out = -i(vout)", "let i_off = -i(voff)", "let v_source_drain = v(src)", "let v_tail = v(tail)",
                 "let v_gate = v(vbias)", "print i_out i_off v_source_drain v_tail v_gate"]
        for role, name in DEVICES.items():
            for quantity in QUANTITIES:
                lines.append(f"let {role}_{quantity} = @n.{name}.nsg13_hv_nmos[{quantity}]")
                lines.append(f"print {role}_{quantity}")
        found = spice.run(self.kit, self.body(lines), Path(folder), f"op_{self.corner}")
        wanted = ["i_out", "i_off", "v_source_drain", "v_tail", "v_gate"] + [f"{role}_{quantity}" for role in DEVICES for quantity in QUANTITIES]
        missing = [name for name in wanted if name not in found]
        if missing:
            raise SizingError(f"the stack's operating point at {self.corner} printed no {', '.join(missing)}")
        return found

    def impedance(self, folder, step_v=0.025):
        """dV/dI at the output from a DC sweep of plus and minus one step, in ohms."""
        lines = [f"dc vout {self.output_v - step_v} {self.output_v + step_v} {step_v}", "let i_out = -i(vout)",
                 "let r_out = 2 * " + f"{step_v}" + " / (i_out[2] - i_out[0])", "print r_out"]
        found = spice.run(self.kit, self.body(lines), Path(folder), f"sweep_{self.corner}")
        if "r_out" not in found:
            raise SizingError(f"the output sweep at {self.corner} printed no r_out")
        return found["r_out"]
