# ==============================================================================
# units.py: SPICE numbers with their scale suffixes
# ==============================================================================

import ast
import operator
import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    """A SPICE number such as 4.5f, 1meg or 2e-3; letters after the scale are units."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# Parameters of sizes.spice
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
        try:
            tree = ast.parse(text[1:-1], mode="eval")
        except SyntaxError as error:
            raise ValueError(f"unsupported expression {text!r}") from error
        return walk(tree)
    return spice_number(text)


def read_sizes(path):
    """The .param lines of sizes.spice, each evaluated on those before it."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if match:
            sizes[match.group(1)] = evaluate(match.group(2), sizes)
    if not sizes:
        raise ValueError(f"no .param lines in {path}")
    return sizes
