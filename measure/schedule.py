import ast
import operator
import re
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "benches" / "schedule.spice"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(?:e([+-]?\d+))?(meg|[fpnumkg])?", re.IGNORECASE)
NUMBER_IN = re.compile(r"(?<![\w.])" + NUMBER.pattern + r"(?![\w.])", re.IGNORECASE)

# Names the sequencer's outputs must carry, so that a renamed edge fails here and not in a bench
REQUIRED = ("tclk", "taccess", "twl_rise", "twl_fall", "teq_fall", "teq_rise", "tsae_rise", "tsae_fall",
            "twrite_rise", "twrite_fall", "tread_rise", "tread_fall", "tdout", "tready", "tcq")


def _literal(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * 10 ** int(match.group(2) or 0)
    return value * SUFFIXES[match.group(3).lower()] if match.group(3) else value


def _evaluate(text, known):
    """Value of a .param right-hand side: a number with an SI suffix, or {arithmetic on known names}."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    literal = _literal(text)
    if literal is not None:
        return literal
    spaced = NUMBER_IN.sub(lambda m: repr(_literal(m.group(0))), text)
    try:
        tree = ast.parse(spaced, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise ValueError(f"'{node.id}' is used before it is set")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise ValueError(f"cannot read '{text}'")

    return walk(tree)


def parse_text(text):
    """Top-level .param values in seconds; a subcircuit's own parameters are skipped."""
    known = {}
    depth = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            body = line.split(None, 1)[1] if len(words) > 1 else ""
            assignments = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)
            if not assignments:
                raise ValueError(f"line {number}: empty .param")
            for name, value in assignments:
                try:
                    known[name.lower()] = _evaluate(value, known)
                except ValueError as error:
                    raise ValueError(f"line {number}: {name}: {error}") from None
    return known


def read(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        times = parse_text(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    missing = [name for name in REQUIRED if name not in times]
    if missing:
        raise ValueError(f"{path}: no .param {', '.join(missing)}")
    return times
