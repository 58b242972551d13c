from dataclasses import dataclass
from pathlib import Path

from jiskin.bench import sdf, spef, verilog
from jiskin.bench.point import Driver, PointResult, Wire
from jiskin.common.bounds import excess
from jiskin.common.corners import corner as find_corner

# Spec row sdf_wire, a share of the ngspice wire delay or a floor in s
SDF_SHARE = 0.05
SDF_FLOOR = 2e-12


@dataclass(frozen=True)
class PointFiles:
    """What STA reads of one bench point: the path as Verilog, the RC line as SPEF and the wire delay as SDF."""

    verilog: Path
    spef: Path
    sdf: Path

    def record(self) -> dict:
        return {"verilog": str(self.verilog), "spef": str(self.spef), "sdf": str(self.sdf)}


def stem(result: PointResult) -> str:
    return f"{result.case}_{result.cell}_{result.length * 1e3:g}mm"


def rc_line(wire: Wire, length: float, sections: int) -> tuple[list, list]:
    """The DC R and C of the line as the bench's N pi sections."""
    return spef.pi_line(wire.ladder.r0 * length, wire.capacitance * length, sections)


def sdf_delays(result: PointResult) -> dict:
    """The solver's full wire delay of each edge of the line, driver output 50% to receiver input 50%."""
    return {edge: result.figure("solver", "full", edge).wire_delay for edge in result.edges}


def write_point(result: PointResult, wire: Wire, driver: Driver, folder: Path) -> PointFiles:
    path = verilog.bench_path(driver.model.cell)
    corner = find_corner(result.corner)
    name = folder / stem(result)
    resistances, capacitances = rc_line(wire, result.length, result.sections.count)
    return PointFiles(
        verilog.write_verilog(path, name.with_suffix(".v")),
        spef.write_spef(path, resistances, capacitances, corner.name, name.with_suffix(".spef")),
        sdf.write_sdf(path, sdf_delays(result), corner.name, corner.vdd, corner.temp, name.with_suffix(".sdf")))


def sdf_excess(result: PointResult, driver: Driver, files: PointFiles) -> tuple[float, str, dict]:
    """Each wire delay read back from the written SDF against ngspice's full wire delay, as the worst share
    of the sdf_wire bound, with its edge and the values read."""
    read = sdf.wire_delays(verilog.bench_path(driver.model.cell), files.sdf)
    worst = None
    for edge in result.edges:
        want = result.figure("ngspice", "full", edge).wire_delay
        value = excess(read[edge] - want, max(SDF_SHARE * abs(want), SDF_FLOOR))
        if worst is None or value > worst[0]:
            worst = (value, edge)
    return worst[0], worst[1], read
