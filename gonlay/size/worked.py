# ----------------------------------------------------------------------------
# worked.py  worked values of the notes, recomputed
# ----------------------------------------------------------------------------
# The notes' figures are kept only to be compared. The sizing uses the
# relations, never a figure of this table, so a disagreement costs nothing
# beyond its line in the report.
from dataclasses import dataclass

from . import relations
from .compare import columns

NOTES = "Switched Capacitor Circuits (lecture notes)"

SIMPLE     = "Simple Calculations"
OPAMP      = "Switched Capacitor OPAMP Requirements"
INTEGRATOR = "Switched Capacitor Integrator"

SCALES = {"": 1.0, "RC": 1.0, "ns": 1e-9, "MHz": 1e6, "mV": 1e-3}

WHOLE  = "whole number ('about 7')"
DIGIT  = "one digit, half a unit"
TENTH  = "one decimal, half a unit"
THIRD  = "three decimals, half a unit"


@dataclass(frozen=True)
class Record:
    section: str
    quantity: str
    unit: str
    notes: float
    recomputed: float
    tolerance: float
    reason: str

    @property
    def agrees(self):
        return abs(self.notes - self.recomputed) <= self.tolerance

    def shown(self, value):
        return f"{value / SCALES[self.unit]:.5g}"


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------
def check():
    """Every worked value of the notes beside its recomputed figure."""
    settle = relations.settling_time(10e3, 1e-12, 1e-3)
    fc = 50e3

    return (
        Record(SIMPLE, "time constants for 0.1 %", "RC",
               7, relations.time_constants(1e-3), 0.5, WHOLE),
        Record(SIMPLE, "ts, Ron 10 kohm, C 1 pF, 0.1 %", "ns",
               70e-9, settle, 5e-9, "from the rounded 7 RC, half an RC"),
        Record(SIMPLE, "clock period, two phases of ts", "ns",
               140e-9, 2 * settle, 10e-9, "two phases of ts, one RC"),
        Record(SIMPLE, "maximum clock frequency", "MHz",
               7e6, 1 / (2 * settle), 0.5e6, DIGIT),
        Record(SIMPLE, "clock feedthrough, Cov 1 fF, 3.3 V on 1 pF", "mV",
               3e-3, relations.feedthrough_step(1e-15, 1e-12, 3.3), 0.5e-3, DIGIT),
        Record(SIMPLE, "charge injection, half of 6 fC on 1 pF", "mV",
               3e-3, relations.injection_step(6e-15, 1e-12, 0.5), 0.5e-3, DIGIT),

        Record(OPAMP, "A0 for 0.05 %, alpha 0.4", "",
               5000, relations.static_gain_min(0.4, 5e-4), 500, "given in thousands"),
        Record(OPAMP, "A0 for 0.05 %, alpha 0.2", "",
               10000, relations.static_gain_min(0.2, 5e-4), 500, "given in thousands"),
        Record(OPAMP, "ln(1/eps_D) for 0.1 %", "",
               7, relations.time_constants(1e-3), 0.5, WHOLE),
        Record(OPAMP, "ln(1/eps_D) for 0.05 %", "",
               7.6, relations.time_constants(5e-4), 0.05, TENTH),
        Record(OPAMP, "GBW / fc at alpha 1, 0.05 %", "",
               2.4, relations.gbw_min(fc, 1.0, 5e-4) / fc, 0.05, TENTH),

        Record(INTEGRATOR, "sinc(0.1)", "",
               0.997, relations.sinc(0.1), 0.0005, THIRD),
        Record(INTEGRATOR, "sinc(0.05)", "",
               0.999, relations.sinc(0.05), 0.0005, THIRD),
    )


def disagreements(records=None):
    records = check() if records is None else records
    return tuple(record for record in records if not record.agrees)


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def report(records=None):
    records = check() if records is None else records
    heading = ("section", "quantity", "notes", "recomputed", "tolerance", "agrees", "tolerance basis")
    rows = [heading]
    for record in records:
        quantity = f"{record.quantity} ({record.unit})" if record.unit else record.quantity
        rows.append((record.section, quantity, record.shown(record.notes), record.shown(record.recomputed),
                     record.shown(record.tolerance), "yes" if record.agrees else "no", record.reason))
    lines = [f"Worked values of {NOTES}, by section, recomputed from gonlay.size.relations", "",
             *columns(rows).split("\n")]

    lines.append("")
    wrong = disagreements(records)
    if not wrong:
        lines.append("Every worked value agrees.")
    else:
        lines.append("Disagreements (not used by the sizing):")
    for record in wrong:
        unit = f" {record.unit}" if record.unit else ""
        lines.append(f"  {NOTES}, section {record.section}, {record.quantity}: the notes give "
                     f"{record.shown(record.notes)}{unit}, recomputed {record.shown(record.recomputed)}{unit}, "
                     f"off by more than {record.shown(record.tolerance)}{unit}. Not used.")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(report(), end="")
