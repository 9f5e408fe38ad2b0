"""Block parameters of the phase-domain model, one set per corner."""

import dataclasses
import hashlib
import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

DIVIDER_RATIOS = ("4", "5", "6")
BANDS = 64
FINE_CODES = 1024

# fields every block run must give, with the key each comes under
DCO_FIELDS = ("table_bands", "table_f_fine0_hz", "table_f_fine1023_hz", "beta", "dco_thermal_hz", "dco_flicker_hz2")
PATH_FIELDS = ("divider_delay_s", "iq_skew_s", "sampler_offset_rise_s", "sampler_offset_fall_s",
               "jitter_divider_s", "jitter_sampler_s", "jitter_ref_buffer_s", "jitter_output_s")
SCALARS = ("f_ref_hz", "vdd", "beta", "supply_sensitivity", "iq_skew_s", "sampler_offset_rise_s",
           "sampler_offset_fall_s", "dco_thermal_hz", "dco_flicker_hz2", "jitter_divider_s", "jitter_sampler_s",
           "jitter_ref_buffer_s", "jitter_output_s", "noise_carrier_hz", "temperature_c", "temperature_coefficient")
# None where a block run did not measure them (older case files, single-band fixtures)
OPTIONAL = ("supply_sensitivity", "temperature_c", "temperature_coefficient")
NOT_NEGATIVE = ("supply_sensitivity", "dco_thermal_hz", "dco_flicker_hz2", "jitter_divider_s", "jitter_sampler_s",
                "jitter_ref_buffer_s", "jitter_output_s")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def _plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{value!r} has no JSON form")


@dataclass
class Params:
    corner: str
    f_ref_hz: float
    vdd: float
    table_bands: list
    table_f_fine0_hz: list
    table_f_fine1023_hz: list
    beta: float
    supply_sensitivity: float
    divider_delay_s: dict
    iq_skew_s: float
    sampler_offset_rise_s: float
    sampler_offset_fall_s: float
    dco_thermal_hz: float
    dco_flicker_hz2: float
    jitter_divider_s: float
    jitter_sampler_s: float
    jitter_ref_buffer_s: float
    jitter_output_s: float
    notes: dict = field(default_factory=dict)
    # carrier at which the DCO noise coefficients were measured
    noise_carrier_hz: float = 5.0e9
    # proportional step at the 4.0, 5.0 and 6.0 GHz codes as [f_hz, M, beta]; empty means beta everywhere
    beta_points: list = field(default_factory=list)
    # relative frequency change per degree at the 5.0 GHz code, around temperature_c
    temperature_c: float = None
    temperature_coefficient: float = None
    # SHA-256 of the cell files the blocks were measured on (cell_digest)
    cell_digest: dict = None

    def __post_init__(self):
        self.check()

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a name")
        for name in SCALARS:
            if name in OPTIONAL and getattr(self, name) is None:
                continue
            setattr(self, name, _number(name, getattr(self, name)))
        for name in ("f_ref_hz", "vdd", "beta", "noise_carrier_hz"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in NOT_NEGATIVE:
            if getattr(self, name) is not None and getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")

        tables = [self.table_bands, self.table_f_fine0_hz, self.table_f_fine1023_hz]
        if not all(isinstance(table, (list, tuple)) for table in tables):
            raise ValueError("the band table must be given as lists")
        if not self.table_bands or len({len(table) for table in tables}) != 1:
            raise ValueError("table_bands, table_f_fine0_hz and table_f_fine1023_hz must be equal, non-empty lists")
        bands = []
        for band in self.table_bands:
            if isinstance(band, bool) or not isinstance(band, numbers.Real) or band != int(band) \
                    or not 0 <= band < BANDS:
                raise ValueError(f"table band {band!r} is not a band code")
            bands.append(int(band))
        if any(b <= a for a, b in zip(bands, bands[1:])):
            raise ValueError("table bands must ascend")
        self.table_bands = bands
        self.table_f_fine0_hz = [_number("table_f_fine0_hz", f) for f in self.table_f_fine0_hz]
        self.table_f_fine1023_hz = [_number("table_f_fine1023_hz", f) for f in self.table_f_fine1023_hz]
        for low, high in zip(self.table_f_fine0_hz, self.table_f_fine1023_hz):
            if low <= 0 or high <= low:
                raise ValueError(f"band span {low} to {high} Hz: fine 1023 must be faster than fine 0")

        if not isinstance(self.divider_delay_s, dict) or set(self.divider_delay_s) != set(DIVIDER_RATIOS):
            raise ValueError(f"divider_delay_s must hold exactly the ratios {DIVIDER_RATIOS}")
        self.divider_delay_s = {ratio: _number(f"divider_delay_s[{ratio}]", self.divider_delay_s[ratio])
                                for ratio in DIVIDER_RATIOS}
        if not isinstance(self.notes, dict):
            raise ValueError("notes must be a dict")
        if not isinstance(self.beta_points, (list, tuple)):
            raise ValueError("beta_points must be a list")
        points = []
        for point in self.beta_points:
            if not isinstance(point, (list, tuple)) or len(point) != 3 or point[1] not in (4, 5, 6):
                raise ValueError(f"beta point {point!r} is not [f_hz, M, beta]")
            f_hz, ratio, beta = _number("beta point frequency", point[0]), int(point[1]), _number("beta point", point[2])
            if f_hz <= 0 or beta <= 0:
                raise ValueError(f"beta point {point!r} must be positive")
            points.append([f_hz, ratio, beta])
        self.beta_points = points
        if self.cell_digest is not None and not isinstance(self.cell_digest, dict):
            raise ValueError("cell_digest must be a dict")

    # construction

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ValueError("parameters must be a JSON object")
        names = {item.name for item in dataclasses.fields(cls)}
        required = {item.name for item in dataclasses.fields(cls)
                    if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING}
        missing = sorted(required - set(values))
        if missing:
            raise ValueError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(set(values) - names - {"generated"})
        if unknown:
            raise ValueError(f"unknown parameters {', '.join(unknown)}")
        return cls(**{name: value for name, value in values.items() if name in names})

    @classmethod
    def from_blocks(cls, corner, vdd, dco, path):
        """Parameters from blocks_dco.measure and blocks_path.measure."""
        for source, names in (("dco", DCO_FIELDS), ("path", PATH_FIELDS)):
            values = dco if source == "dco" else path
            missing = [name for name in names if values.get(name) is None]
            if missing:
                raise ValueError(f"{source} block run gave no {', '.join(missing)}")
        notes = {"dco": dco.get("notes", ""), "path": path.get("notes", ""),
                 "dco_cpu_minutes": dco.get("cpu_minutes"), "path_cpu_minutes": path.get("cpu_minutes")}
        for name in ("band_5g0", "fine_5g0", "f_5g0_hz", "dco_pn_1mhz_dbc", "dco_fom_dbc_hz"):
            if name in dco:
                notes[name] = dco[name]
        delays = {str(ratio): delay for ratio, delay in dict(path["divider_delay_s"]).items()}
        return cls(corner=corner, f_ref_hz=250e6, vdd=vdd,
                   table_bands=list(dco["table_bands"]), table_f_fine0_hz=list(dco["table_f_fine0_hz"]),
                   table_f_fine1023_hz=list(dco["table_f_fine1023_hz"]), beta=dco["beta"],
                   supply_sensitivity=dco.get("supply_sensitivity"), divider_delay_s=delays,
                   iq_skew_s=path["iq_skew_s"], sampler_offset_rise_s=path["sampler_offset_rise_s"],
                   sampler_offset_fall_s=path["sampler_offset_fall_s"], dco_thermal_hz=dco["dco_thermal_hz"],
                   dco_flicker_hz2=dco["dco_flicker_hz2"], jitter_divider_s=path["jitter_divider_s"],
                   jitter_sampler_s=path["jitter_sampler_s"], jitter_ref_buffer_s=path["jitter_ref_buffer_s"],
                   jitter_output_s=path["jitter_output_s"], notes=notes,
                   noise_carrier_hz=dco.get("f_5g0_hz") or 5.0e9, beta_points=list(dco.get("beta_points", [])),
                   temperature_c=dco.get("temperature_c"), temperature_coefficient=dco.get("temperature_coefficient"),
                   cell_digest=cell_digest())

    @classmethod
    def single_band(cls, band, f_fine0, f_fine1023, beta, **others):
        """One band alone, every other block ideal (no offset, skew, delay or noise) unless given."""
        values = dict(corner="single band", f_ref_hz=250e6, vdd=0.7, table_bands=[band], table_f_fine0_hz=[f_fine0],
                      table_f_fine1023_hz=[f_fine1023], beta=beta, supply_sensitivity=0.0,
                      divider_delay_s={ratio: 0.0 for ratio in DIVIDER_RATIOS}, iq_skew_s=0.0,
                      sampler_offset_rise_s=0.0, sampler_offset_fall_s=0.0, dco_thermal_hz=0.0, dco_flicker_hz2=0.0,
                      jitter_divider_s=0.0, jitter_sampler_s=0.0, jitter_ref_buffer_s=0.0, jitter_output_s=0.0)
        values.update(others)
        return cls(**values)

    # files

    def to_dict(self):
        return dataclasses.asdict(self)

    def save(self, path, generated=None):
        values = self.to_dict()
        if generated:
            values = {"generated": generated, **values}
        Path(path).write_text(json.dumps(values, indent=1, default=_plain) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(values)

    def quiet(self):
        """The same blocks without noise."""
        return dataclasses.replace(self, dco_thermal_hz=0.0, dco_flicker_hz2=0.0, jitter_divider_s=0.0,
                                   jitter_sampler_s=0.0, jitter_ref_buffer_s=0.0, jitter_output_s=0.0)


# digest of the measured cells

# weavelock_lo's own cells, which weavelock's block runs never place
VARIANT_CELLS = ("dco_lo",)


def digest_files(root, header):
    """The files the block runs measure: every cell schematic but the variant's, the device symbols
    they place, and the SPICE files under root/spice that the header includes."""
    root = Path(root)
    schematics = [path for path in sorted(root.glob("cells/*.sch")) if path.stem not in VARIANT_CELLS]
    files = schematics + sorted(root.glob("cells/asap7/*.sym"))
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            if path.parent == root / "spice":
                files.append(path)
    return files


def cell_digest(root=None, header=None):
    """SHA-256 of each file of digest_files and of them all, keyed by path relative to root. The
    header is the hand runs' one unless given."""
    from .. import spice
    root = Path(root or spice.ROOT)
    if header is None:
        header = spice.header_text()
    files = {}
    for path in digest_files(root, header):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        files[str(path.relative_to(root))] = hashlib.sha256(path.read_bytes()).hexdigest()
    if not files:
        raise ValueError(f"no cell files under {root}")
    whole = hashlib.sha256("".join(f"{name} {value}\n" for name, value in files.items()).encode()).hexdigest()
    return {"sha256": whole, "files": files}
