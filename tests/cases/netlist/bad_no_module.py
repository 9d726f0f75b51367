columns = [("Mout_n", "Mout_p")]
groups = {}
copies = {}
