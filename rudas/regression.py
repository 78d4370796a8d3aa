"""The ageing model: one ridge regression per figure of the direct aged runs, on the per-transistor
delta-VT vector."""

import json
from pathlib import Path

import numpy
from sklearn.linear_model import Ridge
from sklearn.model_selection import GridSearchCV, KFold

ALPHAS = tuple(float(alpha) for alpha in numpy.logspace(-3, 4, 15))
FOLDS = 5


class RegressionError(Exception):
    pass


def design(vectors, devices):
    """Rows of delta-VT in mV, one column a device in the order given."""
    rows = []
    for shifts in vectors:
        missing = [device for device in devices if device not in shifts]
        if missing or len(shifts) != len(devices):
            raise RegressionError(f"a vector does not name exactly the devices {devices}")
        rows.append([1000.0 * shifts[device] for device in devices])
    return numpy.array(rows, dtype=float)


def fit_one(matrix, targets, seed):
    """Ridge on the vector, its penalty chosen by K-fold cross-validation with a fixed shuffle."""
    search = GridSearchCV(Ridge(), {"alpha": list(ALPHAS)}, scoring="neg_mean_squared_error",
                          cv=KFold(FOLDS, shuffle=True, random_state=seed))
    search.fit(matrix, targets)
    model = search.best_estimator_
    return {"alpha": float(model.alpha), "intercept": float(model.intercept_),
            "coefficients": [float(value) for value in model.coef_]}


def fit(merged, named_vectors, seed):
    """{figure: model} of the shift (aged less zero vector) over the fitting vectors.

    merged: {vector name: {figure: ps}} from aged.read_chunks; named_vectors: [(name, shifts)] as
    aged.vectors gives them. Only the vectors named fitNN are fitted on."""
    shifts_of = dict(named_vectors)
    if "zero" not in merged:
        raise RegressionError("the runs have no zero vector")
    names = sorted(name for name in merged if name.startswith("fit"))
    if len(names) < 2 * FOLDS:
        raise RegressionError(f"{len(names)} fitting vectors are too few for {FOLDS}-fold cross-validation")
    unknown = [name for name in names if name not in shifts_of]
    if unknown:
        raise RegressionError(f"the runs hold vector {unknown[0]}, which the sample does not")
    devices = sorted(shifts_of[names[0]])
    matrix = design([shifts_of[name] for name in names], devices)
    models = {}
    for key, fresh in merged["zero"].items():
        missing = [name for name in names if key not in merged[name]]
        if missing:
            raise RegressionError(f"vector {missing[0]} has no {key}")
        targets = numpy.array([merged[name][key] - fresh for name in names])
        if not numpy.all(numpy.isfinite(targets)):
            raise RegressionError(f"{key}: a fitting value is not finite")
        models[key] = fit_one(matrix, targets, seed)
    return {"devices": devices, "fitted_on": names, "seed": seed, "models": models}


def predict(model_set, shifts):
    """{figure: predicted shift in ps} at one delta-VT vector."""
    row = design([shifts], model_set["devices"])[0]
    return {key: model["intercept"] + float(numpy.dot(model["coefficients"], row))
            for key, model in model_set["models"].items()}


def save(model_set, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model_set, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RegressionError(f"{path} does not exist")
    try:
        model_set = json.loads(path.read_text())
        for model in model_set["models"].values():
            if len(model["coefficients"]) != len(model_set["devices"]):
                raise RegressionError(f"{path}: a model has {len(model['coefficients'])} coefficients "
                                      f"for {len(model_set['devices'])} devices")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise RegressionError(f"{path} is garbled: {error}") from error
    return model_set


def outside_box(shifts, box_mv):
    """[(device, mV)] of the shifts outside the sampled box of 0 to box_mv."""
    return [(device, 1000.0 * value) for device, value in sorted(shifts.items())
            if not 0.0 <= 1000.0 * value <= box_mv]
