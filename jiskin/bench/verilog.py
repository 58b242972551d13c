from dataclasses import dataclass
from pathlib import Path

from jiskin.char.cells import cell as find_cell
from jiskin.driver.model import RECEIVER, RECEIVER_PIN

# Names of the bench path in every file that STA reads
DESIGN = "bench_path"
INPUT_PORT = "in"
OUTPUT_PORT = "out"
LINE_NET = "line"
DRIVER = "driver"
RECEIVER_INSTANCE = "receiver"


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class BenchPath:
    """Input port, driver, line, receiver and output port, with each cell's pins on the path."""

    driver: str
    driver_input: str
    driver_output: str
    receiver: str
    receiver_input: str
    receiver_output: str

    def nets(self) -> tuple[str, str, str]:
        return INPUT_PORT, LINE_NET, OUTPUT_PORT

    def driver_pin(self, pin: str) -> str:
        return f"{DRIVER}/{pin}"

    def receiver_pin(self, pin: str) -> str:
        return f"{RECEIVER_INSTANCE}/{pin}"

    def end_edge(self, line_edge: str) -> str:
        """Edge at the output port for an edge of the line, through the receiver's arc."""
        return find_cell(self.receiver).arcs[0].output_edge(line_edge)


def bench_path(driver_cell: str) -> BenchPath:
    driver = find_cell(driver_cell)
    receiver = find_cell(RECEIVER)
    if len(driver.arcs) != 1:
        raise PathError(f"{driver.name}: the bench path takes a driver of one arc, not {len(driver.arcs)}")
    arc = driver.arcs[0]
    output = receiver.arcs[0].output
    return BenchPath(driver.name, arc.related, arc.output, receiver.name, RECEIVER_PIN, output)


def verilog_text(path: BenchPath) -> str:
    return "\n".join([
        f"module {DESIGN} ({INPUT_PORT}, {OUTPUT_PORT});",
        f"  input {INPUT_PORT};",
        f"  output {OUTPUT_PORT};",
        f"  wire {LINE_NET};",
        f"  {path.driver} {DRIVER} (.{path.driver_input}({INPUT_PORT}), .{path.driver_output}({LINE_NET}));",
        f"  {path.receiver} {RECEIVER_INSTANCE} (.{path.receiver_input}({LINE_NET}), "
        f".{path.receiver_output}({OUTPUT_PORT}));",
        "endmodule",
        "",
    ])


def write_verilog(path: BenchPath, file: Path) -> Path:
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(verilog_text(path))
    return file
