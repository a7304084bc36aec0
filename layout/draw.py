# ==============================================================================
# draw.py: draws sense_latch and sense_column to GDS
# ==============================================================================

import ast
import operator
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from frafuse.units import spice_number  # noqa: E402

from column import draw_sense_column
from latch import draw_sense_latch

# ------------------------------------------------------------------------------
# Sizes from the .param lines of sizes.spice
# ------------------------------------------------------------------------------

OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def evaluate(text, known):
    """Arithmetic on numbers and earlier parameters, nothing else."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"unsupported expression {text!r}")

    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return walk(ast.parse(text[1:-1], mode="eval"))
    return spice_number(text)


def read_sizes(path):
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if match:
            sizes[match.group(1)] = evaluate(match.group(2), sizes)
    if not sizes:
        raise ValueError(f"no .param lines in {path}")
    return sizes


# ------------------------------------------------------------------------------
# Cells to GDS
# ------------------------------------------------------------------------------

def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: draw.py SIZES.spice OUTPUT_FOLDER")
    sizes = read_sizes(sys.argv[1])
    output = Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    latch = draw_sense_latch(layout, sizes)
    column = draw_sense_column(layout, sizes, latch)

    write(layout, latch, output / "sense_latch.gds")
    write(layout, column, output / "sense_column.gds")


if __name__ == "__main__":
    main()
