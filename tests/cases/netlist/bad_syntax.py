import hdl21 as h

columns = [("Mout_n", "Mout_p")
groups = {}
copies = {}
