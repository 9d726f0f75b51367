from typing import NamedTuple

import klayout.rdb as rdb


class DeckError(Exception):
    pass


class Finding(NamedTuple):
    rule: str
    cell: str
    subject: str
    measured: str
    markers: tuple = ()

    def line(self):
        return f"{self.rule}  {self.cell}  {self.subject}  {self.measured}"


class Result(NamedTuple):
    rule: str
    findings: list
    not_applicable: str = ""

    def summary(self):
        if self.not_applicable:
            return f"{self.rule} not applicable ({self.not_applicable})"
        count = len(self.findings)
        return f"{self.rule} {count} finding{'' if count == 1 else 's'}"


# Two decimals, or three where the nanometres need them.
def microns(value):
    return f"{value:.3f}" if round(value * 1000) % 10 else f"{value:.2f}"


# MARKER DATABASE
# One category per rule and one item per finding, with the markers in microns and the line as text.
def write_markers(path, cell, gds_path, results):
    database = rdb.ReportDatabase(f"esthold check {cell}")
    database.original_file = str(gds_path)
    database.top_cell_name = cell
    rdb_cell = database.create_cell(cell)
    for result in results:
        category = database.create_category(result.rule)
        category.description = result.summary()
        for finding in result.findings:
            item = database.create_item(rdb_cell.rdb_id(), category.rdb_id())
            for marker in finding.markers:
                item.add_value(marker)
            item.add_value(finding.line())
    database.save(str(path))
