"""Joint models of delay and log leakage"""

import json
import math
import time
from pathlib import Path

import lmfit
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy import stats

from .density import (CLAMP, BivariateNormal, FitError, LinearSkewness, LogarithmicSkewness,
                      SplitNormal, bivariate_cdf)
from .project import source_revision

MIN_SAMPLES = 20
FIT_TOLERANCE = 1e-10
QUANTILES = (0.10, 0.25, 0.50, 0.75, 0.90)
QUANTILE_METHOD = "linear"
BINNING = "k = ceil(n^(1/3)) equal bins on each axis over the samples' range"
BUDGETS = ("D0 and P0 at the 10, 25, 50, 75 and 90 % quantiles of the fitted samples "
           "(numpy.quantile, method 'linear')")
SKEWNESS = "scipy.stats.skew with bias=True"
PARAMETERS = BivariateNormal.PARAMETERS
SKEWED = (SplitNormal, LinearSkewness, LogarithmicSkewness)
MODELS = (BivariateNormal,) + SKEWED
GRADIENT_TOLERANCE = 1e-6
LIMIT_MARGIN = 1e-6
STEP_GAIN = 0.01
RESTARTS = 3
MAX_ITERATIONS = 2000

__all__ = ["BivariateNormal", "FitError", "SplitNormal", "LinearSkewness", "LogarithmicSkewness",
           "bivariate_cdf"]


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
    if result.covar is None or list(result.var_names) != list(PARAMETERS):
        raise FitError("lmfit gave no covariance in the model's parameter order")
    return {"model": model, "stderr": errors, "covariance": np.asarray(result.covar).tolist(),
            "success": bool(result.success), "message": str(result.message),
            "evaluations": int(result.nfev)}


# Skewed models
#
# The fit works in the samples' own units (each mean and sigma from the moments moves to
# 0 and 1), so the quasi-Newton steps see parameters of one size.

def _scaled_names(cls):
    return [{"mu_d": "shift_d", "sigma_d": "scale_d", "mu_y": "shift_y",
             "sigma_y": "scale_y"}.get(name, name) for name in cls.PARAMETERS]


def _unscale(cls, values, moments):
    """Model parameters from the scaled ones."""
    result = {}
    for name in cls.PARAMETERS:
        if name in ("mu_d", "mu_y"):
            axis = name[-1]
            result[name] = moments[f"mu_{axis}"] + moments[f"sigma_{axis}"] * values[f"shift_{axis}"]
        elif name in ("sigma_d", "sigma_y"):
            axis = name[-1]
            result[name] = moments[f"sigma_{axis}"] * values[f"scale_{axis}"]
        else:
            result[name] = values[name]
    return result


def _unit(cls, moments):
    """d(model parameter) / d(scaled parameter) for each parameter."""
    return np.array([moments[f"sigma_{name[-1]}"] if name in ("mu_d", "mu_y", "sigma_d", "sigma_y")
                     else 1.0 for name in cls.PARAMETERS])


def _objective(cls, vector, d, y, moments):
    """-2 ln L and its gradient by the scaled parameters."""
    names = _scaled_names(cls)
    model = cls(**_unscale(cls, dict(zip(names, vector)), moments))
    value, gradient = model.log_kernel_gradient(d, y)
    log_total, total_gradient = model.log_normalisation_gradient()
    count = len(d)
    objective = -2.0 * float(np.sum(value)) + 2.0 * count * log_total
    by_parameter = np.array([-2.0 * float(np.sum(gradient[name])) + 2.0 * count * total_gradient[name]
                             for name in cls.PARAMETERS])
    return objective, by_parameter * _unit(cls, moments)


def skewed_start(cls, moments):
    """Scaled start at the sample moments with every factor at 1."""
    start = {"shift_d": 0.0, "scale_d": 1.0, "shift_y": 0.0, "scale_y": 1.0, "rho": moments["rho"]}
    if cls is SplitNormal:
        start.update(gamma_d=1.0, gamma_y=1.0)
    else:
        start.update(a_d=0.0, b_d=1.0, a_y=0.0, b_y=1.0)
    return start


def _curvature(cls, vector, d, y, moments):
    """Model, covariance of the scaled parameters and the best point of a scoring step.

    The covariance is the inverse Fisher information of the fitted model over the samples,
    integrated on its grid. The likelihood has a kink along each mode wherever rho is not 0
    and at each sample whose factor meets the clamp, so a Hessian from differences of the
    samples' own gradient is not reliable, and the optimum may sit on a kink where the
    gradient is not 0. The step is therefore judged by the gain it makes, tried at full
    length and at halves down to an eighth.
    """
    unit = _unit(cls, moments)
    model = cls(**_unscale(cls, dict(zip(_scaled_names(cls), vector)), moments))
    information = len(d) * model.information() * np.outer(unit, unit)
    try:
        np.linalg.cholesky(information)
    except np.linalg.LinAlgError:
        raise FitError("the Fisher information is not positive definite at the optimum, "
                       "so there are no standard errors") from None
    covariance = np.linalg.inv(information)

    # try the scoring step of -2 ln L, whose expected Hessian is twice the information
    here, gradient = _objective(cls, vector, d, y, moments)
    step = -0.5 * covariance @ gradient
    best, gain = vector, 0.0
    for length in (1.0, 0.5, 0.25, 0.125):
        try:
            value = _objective(cls, vector + length * step, d, y, moments)[0]
        except FitError:
            continue
        if here - value > gain:
            best, gain = vector + length * step, here - value
    return model, covariance, best, gain


def fit_skewed(cls, d, y):
    """Maximum-likelihood fit of a split normal or skewness model by lmfit.

    Returns the model, the standard errors and covariance from the inverse Fisher
    information, lmfit's last message and the count of evaluations and restarts.
    """
    d, y = _samples(d, y)
    moments = moment_estimates(d, y)
    start = skewed_start(cls, moments)
    names = _scaled_names(cls)

    # bound the sigmas, rho and the split normal's factors
    params = lmfit.Parameters()
    for name in names:
        limits = {"scale_d": (0.0, np.inf), "scale_y": (0.0, np.inf), "rho": (-1.0, 1.0),
                  "gamma_d": CLAMP, "gamma_y": CLAMP}.get(name, (-np.inf, np.inf))
        params.add(name, value=start[name], min=limits[0], max=limits[1])

    # keep the last value and gradient, because L-BFGS-B asks for them one after the other
    last = {}

    def evaluate(params):
        vector = tuple(params[name].value for name in names)
        if last.get("vector") != vector:
            last["vector"], last["result"] = vector, _objective(cls, vector, d, y, moments)
        return last["result"]

    def objective(params):
        try:
            return evaluate(params)[0]
        except FitError:
            return np.inf

    def gradient(params):
        try:
            return evaluate(params)[1]
        except FitError:
            return np.zeros(len(names))

    # restart L-BFGS-B from a scoring step that still gains, because the kinks can end
    # its line search early; the fit has converged when that step gains no more than
    # STEP_GAIN, whatever L-BFGS-B reported
    evaluations = 0
    for attempt in range(1 + RESTARTS):
        try:
            result = lmfit.minimize(objective, params, method="lbfgsb", jac=gradient,
                                    calc_covar=False,
                                    options={"ftol": FIT_TOLERANCE * 1e-3,
                                             "gtol": GRADIENT_TOLERANCE,
                                             "maxiter": MAX_ITERATIONS})
        except (ValueError, FitError) as error:
            raise FitError(f"likelihood could not be evaluated ({error})") from None
        evaluations += int(result.nfev)
        params = result.params

        # refuse an optimum on a bound, where the Hessian gives no standard error
        for name in names:
            parameter = params[name]
            if min(abs(parameter.value - parameter.min),
                   abs(parameter.value - parameter.max)) < LIMIT_MARGIN:
                raise FitError(f"{name} reached its limit ({parameter.value:.6g})")
        vector = np.array([params[name].value for name in names])
        model, covariance, better, gain = _curvature(cls, vector, d, y, moments)
        if gain <= STEP_GAIN:
            break
        for name, value in zip(names, better):
            params[name].value = value
    else:
        raise FitError(f"after {RESTARTS} restarts a scoring step from the optimum still "
                       f"lowered -2 ln L by {gain:.3g}, more than {STEP_GAIN}")
    unit = _unit(cls, moments)
    errors = np.sqrt(np.diag(covariance)) * unit
    return {"model": model, "stderr": dict(zip(cls.PARAMETERS, map(float, errors))),
            "covariance": (covariance * np.outer(unit, unit)).tolist(),
            "success": bool(result.success), "message": str(result.message),
            "evaluations": evaluations, "restarts": attempt}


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


def leakage_axis(p):
    """ln P, the axis on which every joint model takes the normalised leakage."""
    return np.log(p)


def budget_grid(d, p):
    """D0 and P0 at QUANTILES of the samples."""
    d0s = np.quantile(np.asarray(d, dtype=float), QUANTILES, method=QUANTILE_METHOD)
    p0s = np.quantile(np.asarray(p, dtype=float), QUANTILES, method=QUANTILE_METHOD)
    return d0s, p0s


def yield_grid(model, d0s, p0s):
    """Model Y for each D0 (rows) and P0 (columns).

    The bivariate and split normals take Y in closed form from bivariate normal CDFs, the
    skewness models from the quadrature grid with every budget on a panel edge.
    """
    p0s = np.asarray(p0s, dtype=float)
    if np.any(p0s <= 0):
        raise FitError("leakage budgets must be positive")
    d0s, y0s = np.asarray(d0s, dtype=float), leakage_axis(p0s)
    if isinstance(model, (LinearSkewness, LogarithmicSkewness)):
        return model.yield_grid(d0s, y0s)
    return model.yield_at(d0s[:, None], y0s[None, :])


def empirical_yield(d, p, d0s, p0s):
    """Fraction of samples with D <= D0 and P <= P0, rows D0 and columns P0."""
    d, p = np.asarray(d, dtype=float), np.asarray(p, dtype=float)
    below_d = d[None, :] <= np.asarray(d0s, dtype=float)[:, None]
    below_p = p[None, :] <= np.asarray(p0s, dtype=float)[:, None]
    return (below_d.astype(float) @ below_p.T.astype(float)) / len(d)


def write_error_histograms(errors, path, title):
    """Write one PNG with the per-bin density errors of every model as overlaid step histograms.

    errors maps a model name to its errors, or to None where the model was not fitted.
    """
    figure = Figure(figsize=(5.0, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    fitted = {name: np.asarray(values, dtype=float) for name, values in errors.items() if values is not None}

    # share the bins so that the models compare bar by bar
    if fitted:
        edges = np.histogram_bin_edges(np.concatenate(list(fitted.values())), bins="auto")
    for name, values in errors.items():
        if values is None:
            axes.plot([], [], label=f"{name} (not fitted)")
        else:
            axes.hist(fitted[name], bins=edges, histtype="step", label=name)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("model minus histogram density")
    axes.set_ylabel("bins")
    figure.subplots_adjust(left=0.14, bottom=0.14, right=0.97, top=0.9)
    figure.savefig(path, dpi=100)
    return path


def moments(values):
    """Mean, sigma (ddof 0) and skewness of one variable."""
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values)),
            "skewness": float(stats.skew(values, bias=True))}


def fit_model(cls, d, y, d0s, p0s):
    """Fit one model and score it, or give the reason it could not be fitted."""
    start = time.process_time()
    try:
        result = fit_bivariate_normal(d, y) if cls is BivariateNormal else fit_skewed(cls, d, y)
        model = result["model"]
        merit = figures_of_merit(model, d, y)
        grid = yield_grid(model, d0s, p0s)
    except FitError as error:
        return {"failure": str(error)}
    return {
        "fit": model.parameters(),
        "stderr": result["stderr"],
        "covariance": result["covariance"],
        "message": result["message"],
        "evaluations": result["evaluations"],
        "seconds": round(time.process_time() - start, 3),
        "merit": {key: merit[key] for key in ("sse", "rmse", "r2", "bins", "bins_per_axis")},
        "errors": [float(error) for error in merit["errors"]],
        "yield_model": grid.tolist(),
    }


def fit_pair(d, p, models=MODELS):
    """One record for normalised delay D and normalised leakage P, with a fit of each model.

    A model that cannot be fitted holds its reason under "failure" and no figures.
    """
    d, p = np.asarray(d, dtype=float), np.asarray(p, dtype=float)
    if np.any(~np.isfinite(p)) or np.any(p <= 0):
        raise FitError("leakage samples must be finite and positive")
    y = leakage_axis(p)
    d, y = _samples(d, y)
    estimates = moment_estimates(d, y)
    d0s, p0s = budget_grid(d, p)
    return {
        "samples": int(len(d)),
        "delay": moments(d),
        "log_leakage": moments(y),
        "correlation": estimates["rho"],
        "moments": estimates,
        "budgets": {"quantiles": list(QUANTILES), "delay": [float(v) for v in d0s],
                    "leakage": [float(v) for v in p0s]},
        "yield_samples": empirical_yield(d, p, d0s, p0s).tolist(),
        "models": {cls.name: fit_model(cls, d, y, d0s, p0s) for cls in models},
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


def fit_cell(frame, nominal, point, models=MODELS):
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
                record = fit_pair(values / reference, leakages[state], models)
            except FitError as error:
                raise FitError(f"{column} against {state}: {error}") from None
            records.append({"arc": parts[1], "edge": parts[2], "state": state.split(":", 1)[1],
                            **record})
    return records


def summary(records):
    """Per model, the median and worst R2, RMSE and SSE over its fitted pairs, with the worst pair."""
    if not records:
        raise FitError("no records to summarise")
    result = {}
    for name in records[0]["models"]:
        fitted = [record for record in records if "failure" not in record["models"][name]]
        entry = {"pairs": len(records), "fitted": len(fitted),
                 "failed": [{"arc": record["arc"], "edge": record["edge"], "state": record["state"],
                             "failure": record["models"][name]["failure"]}
                            for record in records if "failure" in record["models"][name]]}
        for key, pick in (("r2", np.argmin), ("rmse", np.argmax), ("sse", np.argmax)):
            if not fitted:
                entry[key] = None
                continue
            values = np.array([record["models"][name]["merit"][key] for record in fitted])
            index = int(pick(values))
            worst = fitted[index]
            entry[key] = {"median": float(np.median(values)), "worst": float(values[index]),
                          "arc": worst["arc"], "edge": worst["edge"], "state": worst["state"]}
        result[name] = entry
    return result


# Stage

def fit_folder(build, kit, mode, run_seed):
    return Path(build) / kit.short / kit.corner / "fit" / f"{mode}_run{run_seed}"


def run_stage(kit, cell_names, build, mode, run_seed, models=MODELS, plots=True):
    """Fit every pair of every cell's samples and write one record file a cell, with its error histograms."""
    from .montecarlo import SampleError, read_table, reference_point, table_folder

    folder = fit_folder(build, kit, mode, run_seed)
    failed, unfitted = [], []
    for short in cell_names:
        start = time.monotonic()
        try:
            frame, manifest = read_table(table_folder(build, kit, mode, run_seed, short))
            point = manifest["reference_point"]
            if point != reference_point(kit):
                raise FitError(f"samples were taken with reference point {point}, "
                               f"the kit's is {reference_point(kit)}")
            records = fit_cell(frame, manifest["nominal"], point, models)
        except (SampleError, FitError) as error:
            failed.append(f"  {short}: {error}")
            print(f"{kit.short} {mode} run {run_seed} {short}: FAILED {error}", flush=True)
            continue
        seconds = time.monotonic() - start

        # write the error histograms and the records
        figures = folder / short
        (figures if plots else folder).mkdir(parents=True, exist_ok=True)
        for record in records if plots else []:
            name = f"{record['arc']}_{record['edge']}_{record['state']}"
            errors = {model: entry.get("errors") for model, entry in record["models"].items()}
            write_error_histograms(errors, figures / f"{name}.png",
                                   f"{short} {record['arc']} {record['edge']} / {record['state']}")
        output = {"kit": kit.short, "corner": kit.corner, "cell": manifest["cell"], "mode": mode,
                  "run_seed": run_seed, "count": manifest["count"], "point": point,
                  "samples_revision": manifest["source_revision"], "source_revision": source_revision(),
                  "models": [cls.name for cls in models], "binning": BINNING, "budgets": BUDGETS,
                  "skewness": SKEWNESS, "seconds": round(seconds, 2),
                  "summary": summary(records), "pairs": records}
        path = folder / f"{short}.json"
        path.write_text(json.dumps(output, indent=1) + "\n")

        # list every pair that a model could not fit
        medians = []
        for model, entry in output["summary"].items():
            for miss in entry["failed"]:
                unfitted.append(f"  {short} {miss['arc']} {miss['edge']} / {miss['state']}, "
                                f"{model}: {miss['failure']}")
            if entry["r2"]:
                medians.append(f"{model} {entry['r2']['median']:.3f}")
        print(f"{kit.short} {mode} run {run_seed} {short}: {len(records)} pairs fitted in "
              f"{seconds:.1f} s, median R2 {', '.join(medians)}, wrote {path}", flush=True)
    if unfitted:
        print(f"{kit.short} {mode} run {run_seed}: {len(unfitted)} fits did not converge and are "
              f"listed in the fit files\n" + "\n".join(unfitted), flush=True)
    if failed:
        raise FitError(f"{kit.short} {mode} run {run_seed}: {len(failed)} cells failed\n" + "\n".join(failed))
