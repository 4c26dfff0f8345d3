"""Reads signoff/pending and tells which parts of the specification are built."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"[\w.*-]+(?::[\w.*\[\]/-]+){1,2}")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path):
    """Rows of a pending list; a line that is neither a comment nor `KEY reason` is an error."""
    rows = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2 or not KEY.fullmatch(parts[0]):
            raise PendingError(f"{path}:{number}: expected 'KEY reason', got {stripped!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    for row in rows:
        if keys.count(row.key) > 1:
            raise PendingError(f"{path}:{row.line}: {row.key} is listed twice")
    return rows


def configurations(root):
    found = {}
    for path in sorted(Path(root, "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with open(path, "rb") as handle:
            found[path] = tomllib.load(handle)
    return found


def laid_out_cells(config):
    cells = set()
    library = config.get("library", {})
    if library.get("layout"):
        cells.update(library.get("cells", []))
    for cell in config.get("cell", []):
        layout = cell.get("layout", library.get("layout", ""))
        if layout:
            cells.add(cell["name"])
        else:
            cells.discard(cell["name"])
    return cells


def fault_names(config):
    return {fault.get("name") or Path(fault.get("patch", "")).stem for fault in config.get("fault", [])}


def built(part, root):
    """Whether a part of parts.toml is built in the project at `root`."""
    kinds = [key for key in ("cell", "fault", "path") if key in part]
    if len(kinds) != 1:
        raise PendingError(f"part {part.get('row')!r} must name exactly one of cell, fault or path")
    kind = kinds[0]
    if kind == "path":
        return Path(root, part["path"]).exists()
    configs = configurations(root).values()
    if kind == "cell":
        return any(part["cell"] in laid_out_cells(config) for config in configs)
    return any(part["fault"] in fault_names(config) for config in configs)


def read_parts(path):
    with open(path, "rb") as handle:
        parts = tomllib.load(handle).get("part", [])
    if not parts:
        raise PendingError(f"{path} lists no part")
    for part in parts:
        if not str(part.get("row", "")).startswith("unbuilt:"):
            raise PendingError(f"{path}: part {part!r} has no unbuilt: row")
    return parts


def disagreements(rows, parts, root):
    """Parts that are neither built nor listed, parts listed though built, and unknown unbuilt rows."""
    listed = {row.key for row in rows}
    problems = []
    for part in parts:
        is_built = built(part, root)
        if not is_built and part["row"] not in listed:
            problems.append(f"{part['row']}: not built and not on the pending list")
        if is_built and part["row"] in listed:
            problems.append(f"{part['row']}: built, so it must leave the pending list")
    known = {part["row"] for part in parts}
    for row in rows:
        if row.key.startswith("unbuilt:") and row.key not in known:
            problems.append(f"{row.key}: no such part in the architecture's tables")
    return problems
