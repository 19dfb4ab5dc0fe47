"""Bivariate normal of delay and log leakage"""

import json
import math
import time
from pathlib import Path

import lmfit
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy import stats
from scipy.special import ndtr

from .report import source_revision

MIN_SAMPLES = 20
# Sixty-four nodes keep the CDF within 1e-13 of an adaptive quadrature out to |rho| = 0.9999
NODES = 64
FIT_TOLERANCE = 1e-10
QUANTILES = (0.10, 0.25, 0.50, 0.75, 0.90)
QUANTILE_METHOD = "linear"
BINNING = "k = ceil(n^(1/3)) equal bins on each axis over the samples' range"
BUDGETS = ("D0 and P0 at the 10, 25, 50, 75 and 90 % quantiles of the fitted samples "
           "(numpy.quantile, method 'linear')")
SKEWNESS = "scipy.stats.skew with bias=True"
PARAMETERS = ("mu_d", "sigma_d", "mu_y", "sigma_y", "rho")

_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(NODES)


class FitError(Exception):
    pass


def bivariate_cdf(h, k, rho):
    """P(X <= h, Y <= k) for standard normals X and Y with correlation rho."""
    rho = float(rho)
    if not -1.0 < rho < 1.0:
        raise FitError(f"correlation {rho} is not inside (-1, 1)")
    h, k = np.broadcast_arrays(np.asarray(h, dtype=float), np.asarray(k, dtype=float))
    result = np.full(h.shape, np.nan)

    # map the nodes onto 0 .. arcsin(rho)
    top = math.asin(rho)
    angles = 0.5 * top * (_NODES + 1.0)
    weights = 0.5 * top * _WEIGHTS
    sines, cosines = np.sin(angles), np.cos(angles) ** 2

    # integrate where both limits are finite
    finite = np.isfinite(h) & np.isfinite(k)
    hf, kf = h[finite][:, None], k[finite][:, None]
    terms = np.exp(-(hf * hf + kf * kf - 2.0 * hf * kf * sines) / (2.0 * cosines))
    result[finite] = ndtr(hf[:, 0]) * ndtr(kf[:, 0]) + terms @ weights / (2.0 * np.pi)

    # fill the infinite limits
    result[(h == np.inf) & ~np.isnan(k)] = ndtr(k[(h == np.inf) & ~np.isnan(k)])
    result[(k == np.inf) & ~np.isnan(h)] = ndtr(h[(k == np.inf) & ~np.isnan(h)])
    result[(h == -np.inf) | (k == -np.inf)] = 0.0
    return result if result.ndim else float(result)


class BivariateNormal:
    """Bivariate normal of normalised delay D and log leakage y = ln P."""

    def __init__(self, mu_d, sigma_d, mu_y, sigma_y, rho):
        if not (sigma_d > 0 and sigma_y > 0):
            raise FitError(f"sigmas must be positive, got {sigma_d} and {sigma_y}")
        if not -1.0 < rho < 1.0:
            raise FitError(f"correlation {rho} is not inside (-1, 1)")
        self.mu_d, self.sigma_d = float(mu_d), float(sigma_d)
        self.mu_y, self.sigma_y = float(mu_y), float(sigma_y)
        self.rho = float(rho)

    def parameters(self):
        return {name: getattr(self, name) for name in PARAMETERS}

    def pdf(self, d, y):
        u = (np.asarray(d, dtype=float) - self.mu_d) / self.sigma_d
        v = (np.asarray(y, dtype=float) - self.mu_y) / self.sigma_y
        spread = 1.0 - self.rho ** 2
        quadratic = (u * u - 2.0 * self.rho * u * v + v * v) / spread
        scale = 2.0 * np.pi * self.sigma_d * self.sigma_y * math.sqrt(spread)
        return np.exp(-0.5 * quadratic) / scale

    def yield_at(self, d0, y0):
        """P(D <= d0, y <= y0)."""
        h = (np.asarray(d0, dtype=float) - self.mu_d) / self.sigma_d
        k = (np.asarray(y0, dtype=float) - self.mu_y) / self.sigma_y
        return bivariate_cdf(h, k, self.rho)


def _samples(d, y):
    d, y = np.asarray(d, dtype=float), np.asarray(y, dtype=float)
    if d.ndim != 1 or d.shape != y.shape:
        raise FitError(f"D and y must be one-dimensional and equally long, got {d.shape} and {y.shape}")
    if len(d) < MIN_SAMPLES:
        raise FitError(f"{len(d)} samples, at least {MIN_SAMPLES} are needed")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(y))):
        raise FitError("samples hold a NaN or infinite value")
    if np.ptp(d) == 0:
        raise FitError("D has no spread")
    if np.ptp(y) == 0:
        raise FitError("y has no spread")
    return d, y


def moment_estimates(d, y):
    """Closed-form maximum-likelihood estimates (sigmas with ddof=0, Pearson rho)."""
    d, y = _samples(d, y)
    mu_d, mu_y = d.mean(), y.mean()
    sigma_d, sigma_y = d.std(), y.std()
    rho = np.mean((d - mu_d) * (y - mu_y)) / (sigma_d * sigma_y)
    if abs(rho) >= 1.0 - 1e-12:
        raise FitError(f"D and y are perfectly correlated (rho {rho})")
    return {"mu_d": float(mu_d), "sigma_d": float(sigma_d), "mu_y": float(mu_y),
            "sigma_y": float(sigma_y), "rho": float(rho)}


def _minus_two_log_likelihood(params, d, y):
    values = params.valuesdict()
    u = (d - values["mu_d"]) / values["sigma_d"]
    v = (y - values["mu_y"]) / values["sigma_y"]
    spread = 1.0 - values["rho"] ** 2
    quadratic = (u * u - 2.0 * values["rho"] * u * v + v * v) / spread
    scale = 2.0 * np.log(2.0 * np.pi * values["sigma_d"] * values["sigma_y"]) + np.log(spread)
    return quadratic + scale


def fit_bivariate_normal(d, y, start=None):
    """Maximum-likelihood fit by lmfit, started from the sample moments unless start is given.

    Returns the model, the standard errors and lmfit's success flag and message.
    """
    d, y = _samples(d, y)
    start = start or moment_estimates(d, y)

    # bound the sigmas and rho
    params = lmfit.Parameters()
    params.add("mu_d", value=start["mu_d"])
    params.add("sigma_d", value=start["sigma_d"], min=0.0)
    params.add("mu_y", value=start["mu_y"])
    params.add("sigma_y", value=start["sigma_y"], min=0.0)
    params.add("rho", value=start["rho"], min=-1.0, max=1.0)

    # The objective returns the terms of -2 ln L and reduce_fcn sums them. lmfit takes
    # twice the inverse Hessian of that sum as the covariance, which is the MLE
    # covariance only when the sum is -2 ln L and scale_covar is off.
    # Powell is used because L-BFGS-B, started at the moment estimates (already the
    # optimum), stops on a failed line search in a few percent of fits.
    try:
        result = lmfit.minimize(_minus_two_log_likelihood, params, method="powell", args=(d, y),
                                reduce_fcn=np.sum, scale_covar=False, tol=FIT_TOLERANCE)
    except ValueError as error:
        raise FitError(f"likelihood could not be evaluated ({error})") from None
    if not result.success:
        raise FitError(f"maximum-likelihood fit did not converge ({result.message})")
    model = BivariateNormal(**{name: result.params[name].value for name in PARAMETERS})

    # refuse a fit without standard errors, because the gates need its covariance
    errors = {name: result.params[name].stderr for name in PARAMETERS}
    if not all(error is not None and np.isfinite(error) and error > 0 for error in errors.values()):
        raise FitError("lmfit gave no standard errors, because the Hessian at the optimum "
                       "could not be inverted")
    return {"model": model, "stderr": errors,
            "success": bool(result.success), "message": str(result.message),
            "evaluations": int(result.nfev)}


def bins_per_axis(samples):
    """Smallest k with k^3 >= n."""
    k = max(1, round(samples ** (1.0 / 3.0)))

    # correct the float cube root, which is 9.999... for n = 1000
    while k ** 3 < samples:
        k += 1
    while k > 1 and (k - 1) ** 3 >= samples:
        k -= 1
    return k


def histogram_density(d, y):
    """Histogram density on the BINNING grid, with the bin centres and bin area."""
    d, y = np.asarray(d, dtype=float), np.asarray(y, dtype=float)
    k = bins_per_axis(len(d))
    counts, d_edges, y_edges = np.histogram2d(d, y, bins=k)
    area = (d_edges[1] - d_edges[0]) * (y_edges[1] - y_edges[0])
    return {"density": counts / (len(d) * area),
            "d_centres": 0.5 * (d_edges[:-1] + d_edges[1:]),
            "y_centres": 0.5 * (y_edges[:-1] + y_edges[1:]),
            "area": float(area), "bins_per_axis": k}


def figures_of_merit(model, d, y):
    """SSE, RMSE and R2 of the model density against the histogram over every bin."""
    histogram = histogram_density(d, y)
    measured = histogram["density"]
    predicted = model.pdf(histogram["d_centres"][:, None], histogram["y_centres"][None, :])

    # score every bin, empty ones included
    errors = (predicted - measured).ravel()
    sse = float(np.sum(errors ** 2))
    sst = float(np.sum((measured - measured.mean()) ** 2))
    if sst == 0:
        raise FitError("histogram density is the same in every bin, so R2 is undefined")
    return {"sse": sse, "rmse": math.sqrt(sse / errors.size), "r2": 1.0 - sse / sst,
            "bins": int(errors.size), "bins_per_axis": histogram["bins_per_axis"],
            "errors": errors}


def budget_grid(d, p):
    """D0 and P0 at QUANTILES of the samples."""
    d0s = np.quantile(np.asarray(d, dtype=float), QUANTILES, method=QUANTILE_METHOD)
    p0s = np.quantile(np.asarray(p, dtype=float), QUANTILES, method=QUANTILE_METHOD)
    return d0s, p0s


def yield_grid(model, d0s, p0s):
    """Model Y for each D0 (rows) and P0 (columns)."""
    p0s = np.asarray(p0s, dtype=float)
    if np.any(p0s <= 0):
        raise FitError("leakage budgets must be positive")
    return model.yield_at(np.asarray(d0s, dtype=float)[:, None], np.log(p0s)[None, :])


def empirical_yield(d, p, d0s, p0s):
    """Fraction of samples with D <= D0 and P <= P0, rows D0 and columns P0."""
    d, p = np.asarray(d, dtype=float), np.asarray(p, dtype=float)
    below_d = d[None, :] <= np.asarray(d0s, dtype=float)[:, None]
    below_p = p[None, :] <= np.asarray(p0s, dtype=float)[:, None]
    return (below_d.astype(float) @ below_p.T.astype(float)) / len(d)


def write_error_histogram(errors, path, title):
    """Write a PNG histogram of the per-bin density errors."""
    figure = Figure(figsize=(4.0, 3.0))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(np.asarray(errors, dtype=float), bins="auto", color="tab:blue")
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("model minus histogram density")
    axes.set_ylabel("bins")
    figure.subplots_adjust(left=0.17, bottom=0.17, right=0.96, top=0.9)
    figure.savefig(path, dpi=100)
    return path


def moments(values):
    """Mean, sigma (ddof 0) and skewness of one variable."""
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values)),
            "skewness": float(stats.skew(values, bias=True))}


def fit_pair(d, p):
    """One record for normalised delay D and normalised leakage P."""
    d, p = np.asarray(d, dtype=float), np.asarray(p, dtype=float)
    if np.any(~np.isfinite(p)) or np.any(p <= 0):
        raise FitError("leakage samples must be finite and positive")
    y = np.log(p)
    d, y = _samples(d, y)

    # fit and score
    estimates = moment_estimates(d, y)
    result = fit_bivariate_normal(d, y)
    model = result["model"]
    merit = figures_of_merit(model, d, y)

    # evaluate the yield grids
    d0s, p0s = budget_grid(d, p)
    return {
        "samples": int(len(d)),
        "delay": moments(d),
        "log_leakage": moments(y),
        "correlation": estimates["rho"],
        "fit": model.parameters(),
        "stderr": result["stderr"],
        "success": result["success"],
        "message": result["message"],
        "moments": estimates,
        "merit": {key: merit[key] for key in ("sse", "rmse", "r2", "bins", "bins_per_axis")},
        "errors": [float(error) for error in merit["errors"]],
        "budgets": {"quantiles": list(QUANTILES), "delay": [float(v) for v in d0s],
                    "leakage": [float(v) for v in p0s]},
        "yield_model": yield_grid(model, d0s, p0s).tolist(),
        "yield_samples": empirical_yield(d, p, d0s, p0s).tolist(),
    }


def _column(frame, nominal, column):
    if column not in frame.columns:
        raise FitError(f"samples have no column {column}")
    if column not in nominal:
        raise FitError(f"nominal run has no column {column}")
    values = frame[column].to_numpy(dtype=float)
    reference = float(nominal[column])
    if not np.all(np.isfinite(values)):
        raise FitError(f"{column} holds a NaN or infinite sample")
    if not math.isfinite(reference):
        raise FitError(f"{column} has a NaN or infinite nominal value")
    return values, reference


def fit_cell(frame, nominal, point):
    """Records for every delay arc edge at point against every leakage state."""
    for column in ("sample", "seed"):
        if column not in frame.columns:
            raise FitError(f"samples have no column {column}")

    # collect the columns from the samples and the nominal run
    names = list(frame.columns) + [name for name in nominal if name not in frame.columns]
    arcs = [name for name in names
            if name.startswith("delay:") and name.split(":")[-1] == point]
    states = [name for name in names if name.startswith("leakage:")]
    if not arcs:
        raise FitError(f"no delay column at point {point}")
    if not states:
        raise FitError("no leakage column")

    # normalise leakage by the nominal run
    leakages = {}
    for column in states:
        values, reference = _column(frame, nominal, column)
        if reference <= 0:
            raise FitError(f"{column} has a non-positive nominal leakage {reference}")
        if np.any(values <= 0):
            raise FitError(f"{column} holds a non-positive leakage sample")
        leakages[column] = values / reference

    # fit every arc edge against every state
    records = []
    for column in arcs:
        parts = column.split(":")
        if len(parts) != 4 or parts[2] not in ("rise", "fall"):
            raise FitError(f"{column} is not named delay:arc:rise|fall:point")
        values, reference = _column(frame, nominal, column)
        if reference <= 0:
            raise FitError(f"{column} has a non-positive nominal delay {reference}")
        for state in states:
            try:
                record = fit_pair(values / reference, leakages[state])
            except FitError as error:
                raise FitError(f"{column} against {state}: {error}") from None
            records.append({"arc": parts[1], "edge": parts[2], "state": state.split(":", 1)[1],
                            **record})
    return records


def summary(records):
    """Median and worst R2, RMSE and SSE over the records, with the worst pair."""
    if not records:
        raise FitError("no records to summarise")
    result = {"pairs": len(records)}
    for key, pick in (("r2", np.argmin), ("rmse", np.argmax), ("sse", np.argmax)):
        values = np.array([record["merit"][key] for record in records])
        index = int(pick(values))
        worst = records[index]
        result[key] = {"median": float(np.median(values)), "worst": float(values[index]),
                       "arc": worst["arc"], "edge": worst["edge"], "state": worst["state"]}
    return result


# Stage

def fit_folder(build, kit, mode, run_seed):
    return Path(build) / kit.short / kit.corner / "fit" / f"{mode}_run{run_seed}"


def run_stage(kit, cell_names, build, mode, run_seed):
    """Fit every pair of every cell's samples and write one record file a cell."""
    from .montecarlo import SampleError, read_table, reference_point, table_folder

    folder = fit_folder(build, kit, mode, run_seed)
    failed = []
    for short in cell_names:
        start = time.monotonic()
        try:
            frame, manifest = read_table(table_folder(build, kit, mode, run_seed, short))
            point = manifest["reference_point"]
            if point != reference_point(kit):
                raise FitError(f"samples were taken with reference point {point}, "
                               f"the kit's is {reference_point(kit)}")
            records = fit_cell(frame, manifest["nominal"], point)
        except (SampleError, FitError) as error:
            failed.append(f"  {short}: {error}")
            print(f"{kit.short} {mode} run {run_seed} {short}: FAILED {error}", flush=True)
            continue
        seconds = time.monotonic() - start

        # write the error histograms and the records
        plots = folder / short
        plots.mkdir(parents=True, exist_ok=True)
        for record in records:
            name = f"{record['arc']}_{record['edge']}_{record['state']}"
            write_error_histogram(record["errors"], plots / f"{name}.png",
                                  f"{short} {record['arc']} {record['edge']} / {record['state']}")
        output = {"kit": kit.short, "corner": kit.corner, "cell": manifest["cell"], "mode": mode,
                  "run_seed": run_seed, "count": manifest["count"], "point": point,
                  "samples_revision": manifest["source_revision"], "source_revision": source_revision(),
                  "model": "bivariate normal", "binning": BINNING, "budgets": BUDGETS,
                  "skewness": SKEWNESS, "seconds": round(seconds, 2),
                  "summary": summary(records), "pairs": records}
        path = folder / f"{short}.json"
        path.write_text(json.dumps(output, indent=1) + "\n")
        print(f"{kit.short} {mode} run {run_seed} {short}: {len(records)} pairs fitted in "
              f"{seconds:.1f} s, median R2 {output['summary']['r2']['median']:.3f}, wrote {path}",
              flush=True)
    if failed:
        raise FitError(f"{kit.short} {mode} run {run_seed}: {len(failed)} cells failed\n" + "\n".join(failed))
