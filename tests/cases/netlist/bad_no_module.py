"""Bad: declares columns but no `module`."""

columns = [("Mout_n", "Mout_p")]
groups = {}
copies = {}
