"""Tiled patterns for make check-patterns: the op-amp's and the sampler's arrays, the regression
arrays of signoff/arrays.toml and the arrays of its op-amp and sampler variants."""

from pathlib import Path

from blocks.opamp import cells
from blocks.sampler import cells as sampler_cells
from spurtile import build

CASES = Path(__file__).resolve().parent.parent
regression = build.load(str(CASES / "arrays.py"))
variants = build.load(str(CASES / "opamp_variants.py"))
sampler_variants = build.load(str(CASES / "sampler_variants.py"))


def _arrays_of(describe):
    return {instance.cell.name: (lambda cell=instance.cell: cell) for instance in describe().instances}


ARRAYS = dict(cells.ARRAYS)
ARRAYS.update(sampler_cells.ARRAYS)
ARRAYS.update(regression.ARRAYS)
for name, (describe, _) in list(variants.BLOCKS.items()) + list(sampler_variants.BLOCKS.items()):
    ARRAYS.update(_arrays_of(describe))
