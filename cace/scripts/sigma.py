import statistics


# sample standard deviation, as the offset row of the specification takes it
def postprocess(results, conditions):
    offsets = results["vos"]
    if len(offsets) < 2:
        raise ValueError(f"{len(offsets)} offset samples, so no sigma")
    return {"vos_sigma": [statistics.stdev(offsets)]}
