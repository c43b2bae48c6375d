import math
import statistics
import tomllib
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

STATISTICS = ("3sigma",)
LOW = "mean-3sigma"
HIGH = "mean+3sigma"

_ROW_KEYS = {"name", "figure", "min", "max", "samples", "statistic", "stretch", "corners", "at", "unit", "about"}


class CornerError(ValueError):
    pass


def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, Real) and math.isfinite(value)


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    statistic: str | None = None
    corners: tuple[str, ...] | None = None
    stretch: bool = False

    def __post_init__(self):
        for bound in ("min", "max"):
            value = getattr(self, bound)
            if value is not None and not _finite(value):
                raise CornerError(f"row '{self.name}': {bound} is not a finite number: {value!r}")
        if self.min is None and self.max is None:
            raise CornerError(f"row '{self.name}' has neither min nor max")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise CornerError(f"row '{self.name}': min {self.min} is above max {self.max}")
        if self.statistic is not None and self.statistic not in STATISTICS:
            raise CornerError(f"row '{self.name}': unknown statistic {self.statistic!r}")
        if self.corners is not None and not self.corners:
            raise CornerError(f"row '{self.name}' names an empty list of corners")


@dataclass(frozen=True)
class Result:
    corner: str
    sample: int | None
    figures: Mapping[str, float]

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise CornerError(f"result corner is not a name: {self.corner!r}")
        if self.sample is not None and (isinstance(self.sample, bool) or not isinstance(self.sample, int)):
            raise CornerError(f"result at corner '{self.corner}': sample is not an index: {self.sample!r}")
        if not isinstance(self.figures, Mapping):
            raise CornerError(f"result at {_where(self.corner, self.sample)}: figures are not a table")


@dataclass(frozen=True)
class Worst:
    """Worst value of one row, where it occurred and its margin in the figure's unit."""

    limit: Limit
    value: float
    margin: float
    corner: str
    sample: int | None = None
    side: str | None = None

    @property
    def holds(self) -> bool:
        return self.margin >= 0


def _row(row, index: int, path: Path, corner_names: set[str]) -> Limit:
    if not isinstance(row, dict):
        raise CornerError(f"{path}: [[spec]] row {index} is not a table")
    name = row.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: [[spec]] row {index} has no name")
    where = f"{path}: row '{name}'"

    unknown = sorted(set(row) - _ROW_KEYS)
    if unknown:
        raise CornerError(f"{where} has unknown keys {unknown}")
    figure = row.get("figure")
    if not isinstance(figure, str) or not figure:
        raise CornerError(f"{where} has no figure")
    for bound in ("min", "max"):
        if bound in row and not _finite(row[bound]):
            raise CornerError(f"{where}: {bound} is not a number: {row[bound]!r}")
    statistic = row.get("statistic")
    if statistic is not None and not isinstance(statistic, str):
        raise CornerError(f"{where}: statistic is not a name: {statistic!r}")
    stretch = row.get("stretch", False)
    if not isinstance(stretch, bool):
        raise CornerError(f"{where}: stretch is not true or false: {stretch!r}")

    corners = row.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
            raise CornerError(f"{where}: corners is not a list of names: {corners!r}")
        strangers = sorted(set(corners) - corner_names) if corner_names else []
        if strangers:
            raise CornerError(f"{where} names corners the file does not define: {strangers}")
        corners = tuple(corners)

    try:
        return Limit(
            name=name,
            figure=figure,
            min=float(row["min"]) if "min" in row else None,
            max=float(row["max"]) if "max" in row else None,
            statistic=statistic,
            corners=corners,
            stretch=stretch,
        )
    except CornerError as error:
        raise CornerError(f"{path}: {error}") from None


def load_limits(path: str | Path) -> list[Limit]:
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise CornerError(f"limits file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"limits file {path} is not valid TOML: {error}") from None

    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise CornerError(f"limits file {path} has no [[spec]] rows")
    defined = data.get("corner", [])
    corner_names = {corner.get("name") for corner in defined if isinstance(corner, dict)}

    limits = [_row(row, index, path, corner_names) for index, row in enumerate(rows, 1)]
    names = [limit.name for limit in limits]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"limits file {path} repeats rows {repeated}")
    return limits


def _where(corner: str, sample: int | None) -> str:
    return f"corner '{corner}'" if sample is None else f"corner '{corner}' sample {sample}"


def _values(limit: Limit, results: list[Result]) -> list[tuple[str, int | None, float]]:
    found = []
    seen = set()
    for result in results:
        if limit.corners is not None and result.corner not in limit.corners:
            continue
        if limit.figure not in result.figures:
            continue
        value = result.figures[limit.figure]
        where = _where(result.corner, result.sample)
        if not _finite(value):
            raise CornerError(f"row '{limit.name}': {limit.figure} at {where} is not a finite number: {value!r}")
        if (result.corner, result.sample) in seen:
            raise CornerError(f"row '{limit.name}': {limit.figure} given twice at {where}")
        seen.add((result.corner, result.sample))
        found.append((result.corner, result.sample, float(value)))

    if not found:
        raise CornerError(f"row '{limit.name}': figure {limit.figure} is missing from every result")

    # a layout figure comes from one record, every other figure from each corner that ran
    expected = limit.corners or ({result.corner for result in results} if not limit.figure.startswith("$") else ())
    for corner in sorted(expected):
        if not any(item[0] == corner for item in found):
            raise CornerError(f"row '{limit.name}': no result for {limit.figure} at corner '{corner}'")
    return found


def _plain(limit: Limit, found) -> Worst:
    candidates = []
    if limit.min is not None:
        corner, sample, value = min(found, key=lambda item: item[2])
        candidates.append(Worst(limit, value, value - limit.min, corner, sample))
    if limit.max is not None:
        corner, sample, value = max(found, key=lambda item: item[2])
        candidates.append(Worst(limit, value, limit.max - value, corner, sample))
    return min(candidates, key=lambda worst: worst.margin)


def _spread(limit: Limit, found) -> Worst:
    # plain runs carry no mismatch, so only samples enter the spread
    samples: dict[str, list[float]] = {}
    for corner, sample, value in found:
        samples.setdefault(corner, [])
        if sample is not None:
            samples[corner].append(value)

    candidates = []
    for corner, values in samples.items():
        if len(values) < 2:
            raise CornerError(
                f"row '{limit.name}': {limit.figure} at corner '{corner}' has {len(values)} samples, "
                f"{limit.statistic} needs at least 2"
            )
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        if limit.min is not None:
            value = mean - 3 * sigma
            candidates.append(Worst(limit, value, value - limit.min, corner, side=LOW))
        if limit.max is not None:
            value = mean + 3 * sigma
            candidates.append(Worst(limit, value, limit.max - value, corner, side=HIGH))
    return min(candidates, key=lambda worst: worst.margin)


def reduce(limits: Iterable[Limit], results: Iterable[Result]) -> dict[str, Worst]:
    """Worst case of every row over corners and samples, keyed by row name."""
    limits = list(limits)
    results = list(results)
    if not limits:
        raise CornerError("no limits to reduce against")
    if not results:
        raise CornerError("no results to reduce")

    worst = {}
    for limit in limits:
        if limit.name in worst:
            raise CornerError(f"row '{limit.name}' is given twice")
        found = _values(limit, results)
        worst[limit.name] = _spread(limit, found) if limit.statistic else _plain(limit, found)
    return worst
