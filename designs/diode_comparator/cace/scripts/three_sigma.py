# Mean and three sigma of the mismatch samples at one corner
import statistics


def postprocess(results, conditions):
    figures = {}
    for name, samples in results.items():
        mean = statistics.fmean(samples)
        sigma = statistics.stdev(samples)
        figures[f"{name}_3sigma"] = [mean - 3 * sigma, mean + 3 * sigma]
    return figures
