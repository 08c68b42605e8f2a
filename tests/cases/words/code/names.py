mine = {"us": 1e-6, "my": 1}
ours = [mine for we in (1,)]
print(f"{len(mine)} cells")
