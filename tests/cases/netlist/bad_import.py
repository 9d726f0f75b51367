import hdl21 as h

from cells.no_such_blocks import Inv  # noqa: F401

columns = []
groups = {}
copies = {}
