"""The project's benches, each paired with its cells, its deck's context and its figures.

A bench module gives the context that its deck template renders from, the
values the deck prints and the figures worked out from them. Its deck
template lives with the cell netlists' templates, under `templates/benches`.
"""

from dataclasses import dataclass
from pathlib import Path

from . import comparator, drivers, kickback, linearity, reader, switches
from .reader import BenchError


@dataclass(frozen=True)
class Bench:
    """A bench, and the names and figures of its sample form where mismatch samples run a shorter deck."""
    name: str
    cells: tuple
    context: object
    names: tuple
    figures: object
    sample_names: tuple = ()
    sample_figures: object = None

    def read(self, text):
        """The deck's values from its log."""
        return reader.read_values(text, self.names)

    def render(self, sizing, corner=None, seed=1, mismatch=False, **form):
        """The deck, for signoff without a corner, or for the runner with one and its cells included."""
        from .. import spice

        cells = self.cells if corner is not None else ()
        return spice.render(f"benches/{self.name}.spice.j2", self.context(sizing, **form), corner, seed=seed,
                            cells=cells, mismatch=mismatch)

    def job(self, sizing, corner, folder, cells, seed=1, mismatch=False, timeout_s=600):
        """A runner job of the deck at one corner, with the netlist of each cell it holds taken from `cells`."""
        from .. import spice

        files = {f"{cell}.spice": cells[cell] for cell in self.cells}
        return spice.Job(self.render(sizing, corner, seed=seed, mismatch=mismatch), Path(folder), self.names, files,
                         timeout_s)


def _bench(module):
    sample = (module.names(False), module.sample_figures) if hasattr(module, "sample_figures") else ()
    return Bench(module.NAME, module.CELLS, module.context, module.names(), module.figures, *sample)


BENCHES = {bench.name: bench for bench in map(_bench, (linearity, switches, drivers, comparator, kickback))}

# decks of another form of a bench, each built beside the bench's own deck
FORMS = {"comparator_sample": ("comparator", {"trials": False})}


def get(name):
    if name not in BENCHES:
        raise ValueError(f"no bench {name!r}; benches are {', '.join(BENCHES)}")
    return BENCHES[name]


def write(name, sizing_path, output):
    """The deck for signoff of a bench or a form of one, rendered from the sizing file into `output`."""
    from .. import sizing as sizing_file

    bench, form = FORMS.get(name, (name, {}))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(get(bench).render(sizing_file.load(sizing_path), **form))
    return output


__all__ = ["BENCHES", "Bench", "BenchError", "FORMS", "get", "write"]
