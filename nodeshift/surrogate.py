import warnings
from dataclasses import dataclass, field
from itertools import combinations_with_replacement
from typing import Callable

import numpy as np
from scipy.linalg import cho_solve
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import (
    ConstantKernel,
    DotProduct,
    Matern,
    WhiteKernel,
)
from threadpoolctl import threadpool_limits

# Hyperparameters at a bound (noise at its floor) are expected on clean simulation data, and
# warning filters set inside a fit are not safe across the characteriser's threads
warnings.filterwarnings("ignore", category=ConvergenceWarning)

AXIS_KINDS = ("log", "linear", "log_shift")
SLEW_SHIFT = 0.3  # ns added before the log of a log_shift axis
MODEL_NAMES = ("gp", "poly", "cubic")

GP_RESTARTS = 1
GP_SEED = 0
POLY_ORDER = 2
CUBIC_ORDER = 3
CUBIC_MINIMUM = 12  # points, two more than a full cubic in two axes has terms


class SurrogateError(ValueError):
    pass


# SPACE

@dataclass(frozen=True)
class Space:
    axes: tuple[str, ...]
    lower: tuple[float, ...] | None = None  # per axis, after the log
    upper: tuple[float, ...] | None = None

    def __post_init__(self) -> None:
        if not self.axes:
            raise SurrogateError("space has no axes")
        for axis in self.axes:
            if axis not in AXIS_KINDS:
                raise SurrogateError(f"unknown axis transform {axis!r}, expected one of {AXIS_KINDS}")
        if (self.lower is None) != (self.upper is None):
            raise SurrogateError("space needs both lower and upper bounds or neither")
        if self.lower is not None:
            if len(self.lower) != len(self.axes) or len(self.upper) != len(self.axes):
                raise SurrogateError(f"space bounds do not match its {len(self.axes)} axes")
            for low, high in zip(self.lower, self.upper):
                if not (np.isfinite(low) and np.isfinite(high) and high > low):
                    raise SurrogateError(f"space axis range [{low}, {high}] is empty or not finite")

    @property
    def dimension(self) -> int:
        return len(self.axes)

    def warp(self, points) -> np.ndarray:
        array = as_points(points, self.dimension)
        warped = array.copy()
        for axis, kind in enumerate(self.axes):
            if kind == "log":
                column = array[:, axis]
                if np.any(column <= 0.0):
                    raise SurrogateError(f"log axis {axis} holds a value <= 0: {column.min()}")
                warped[:, axis] = np.log(column)
            elif kind == "log_shift":
                column = array[:, axis] + SLEW_SHIFT
                if np.any(column <= 0.0):
                    raise SurrogateError(f"log_shift axis {axis} holds a value <= -{SLEW_SHIFT}: {column.min()}")
                warped[:, axis] = np.log(column)
        return warped

    def spanning(self, points) -> "Space":
        warped = self.warp(points)
        return Space(self.axes, tuple(float(v) for v in warped.min(axis=0)),
                     tuple(float(v) for v in warped.max(axis=0)))

    def scale(self, points) -> np.ndarray:
        if self.lower is None:
            raise SurrogateError("space has no range, use Space.spanning() on the candidates first")
        lower = np.asarray(self.lower)
        upper = np.asarray(self.upper)
        return (self.warp(points) - lower) / (upper - lower)


def as_points(points, dimension: int) -> np.ndarray:
    array = np.asarray(points, dtype=float)
    if array.ndim == 1 and dimension == 1:
        array = array.reshape(-1, 1)
    if array.ndim != 2 or array.shape[1] != dimension:
        raise SurrogateError(f"points have shape {array.shape}, expected (n, {dimension})")
    if not np.all(np.isfinite(array)):
        raise SurrogateError("points hold a NaN or infinite coordinate")
    return array


# LEAVE-ONE-OUT

@dataclass(frozen=True)
class LeaveOneOut:
    residuals: np.ndarray  # simulated minus predicted without the point
    max_abs: float
    max_rel: float

    @classmethod
    def of(cls, residuals: np.ndarray, values: np.ndarray) -> "LeaveOneOut":
        magnitude = np.abs(residuals)
        with np.errstate(divide="ignore", invalid="ignore"):
            relative = np.where(values != 0.0, magnitude / np.abs(values), np.inf)
        return cls(residuals, float(magnitude.max()), float(relative.max()))

    def score(self, values: np.ndarray, bound: Callable[[np.ndarray], np.ndarray] | None) -> float:
        if bound is None:
            return self.max_abs
        return float(np.max(np.abs(self.residuals) / bound(values)))


# GAUSSIAN PROCESS

class GPModel:
    def __init__(self, restarts: int = GP_RESTARTS, seed: int = GP_SEED):
        self.restarts = restarts
        self.seed = seed
        self.regressor: GaussianProcessRegressor | None = None

    @staticmethod
    def kernel(dimension: int):
        smooth = ConstantKernel(1.0, (1e-3, 1e3)) * Matern(
            length_scale=[1.0] * dimension, length_scale_bounds=(0.05, 100.0), nu=2.5)
        slope = ConstantKernel(0.1, (1e-4, 1e2)) * DotProduct(sigma_0=1.0, sigma_0_bounds="fixed")
        noise = WhiteKernel(1e-6, (1e-10, 1e-4))
        return smooth + slope + noise

    def fit(self, x: np.ndarray, y: np.ndarray) -> LeaveOneOut:
        regressor = GaussianProcessRegressor(
            self.kernel(x.shape[1]), normalize_y=True,
            n_restarts_optimizer=self.restarts, random_state=self.seed)

        # Hyperparameters at a bound (noise at its floor) are expected on clean simulation data
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            regressor.fit(x, y)
        self.regressor = regressor

        # Closed-form leave-one-out with the hyperparameters of the full fit
        inverse = cho_solve((regressor.L_, True), np.eye(len(y)))
        diagonal = np.diag(inverse)
        if np.any(diagonal <= 0.0):
            raise SurrogateError("GP covariance is singular, leave-one-out is undefined")
        residuals = inverse @ (y - y.mean()) / diagonal
        return LeaveOneOut.of(residuals, y)

    def predict(self, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        mean, std = self.regressor.predict(x, return_std=True)
        return np.asarray(mean, dtype=float), np.asarray(std, dtype=float)


# POLYNOMIAL

class PolyModel:
    def __init__(self, order: int = POLY_ORDER):
        self.order = order
        self.terms: list[tuple[int, ...]] = []
        self.coefficients: np.ndarray | None = None
        self.spread = 0.0

    @staticmethod
    def monomials(dimension: int, order: int) -> list[tuple[int, ...]]:
        terms = [()]
        for degree in range(1, order + 1):
            terms.extend(combinations_with_replacement(range(dimension), degree))
        return terms

    @staticmethod
    def design(x: np.ndarray, terms: list[tuple[int, ...]]) -> np.ndarray:
        columns = [np.prod(x[:, list(term)], axis=1) if term else np.ones(len(x)) for term in terms]
        return np.column_stack(columns)

    def choose_terms(self, x: np.ndarray) -> list[tuple[int, ...]]:
        # Terms are taken lowest degree first and kept only when they raise the rank, so a
        # cross-shaped design still gets both squares while the cross term, which is
        # collinear on it, is dropped. Two spare points are kept for the leave-one-out.
        room = len(x) - 2
        chosen: list[tuple[int, ...]] = []
        rank = 0
        for term in self.monomials(x.shape[1], self.order):
            if len(chosen) == room:
                break
            trial = chosen + [term]
            trial_rank = np.linalg.matrix_rank(self.design(x, trial))
            if trial_rank > rank:
                chosen, rank = trial, trial_rank
        return chosen

    def fit(self, x: np.ndarray, y: np.ndarray) -> LeaveOneOut:
        self.terms = self.choose_terms(x)
        if len(self.terms) < x.shape[1] + 1:
            raise SurrogateError(
                f"{len(x)} points do not support a linear polynomial in {x.shape[1]} axes")
        design = self.design(x, self.terms)
        self.coefficients, *_ = np.linalg.lstsq(design, y, rcond=None)

        # Leave-one-out from the hat matrix diagonal. A point that alone fixes a coefficient
        # can't be predicted without it, so its residual is unbounded and the GP wins.
        q, _ = np.linalg.qr(design)
        leverage = np.sum(q * q, axis=1)
        with np.errstate(divide="ignore", invalid="ignore"):
            residuals = np.where(leverage < 1.0 - 1e-9,
                                 (y - design @ self.coefficients) / (1.0 - leverage), np.inf)
        self.spread = float(np.sqrt(np.mean(residuals ** 2)))
        return LeaveOneOut.of(residuals, y)

    def predict(self, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        mean = self.design(x, self.terms) @ self.coefficients
        return mean, np.full(len(x), self.spread)


# FIT

@dataclass
class Fit:
    space: Space
    points: np.ndarray
    values: np.ndarray
    models: dict[str, GPModel | PolyModel]
    loo: dict[str, LeaveOneOut]
    model_name: str
    scores: dict[str, float] = field(default_factory=dict)

    @property
    def other_name(self) -> str:
        return next(name for name in MODEL_NAMES if name != self.model_name and name in self.models)

    @property
    def winner_loo(self) -> LeaveOneOut:
        return self.loo[self.model_name]

    def predict(self, points, model: str | None = None) -> tuple[np.ndarray, np.ndarray]:
        name = self.model_name if model is None else model
        if name not in self.models:
            raise SurrogateError(f"unknown model {name!r}, expected one of {MODEL_NAMES}")
        x = self.space.scale(points)
        with threadpool_limits(limits=1):
            return self.models[name].predict(x)


def pick_winner(scores: dict[str, float]) -> str:
    # A tie goes to the GP, the default model, then to the lower order
    order = [name for name in MODEL_NAMES if name in scores]
    return min(order, key=lambda name: (scores[name], order.index(name)))


def minimum_points(space: Space) -> int:
    return space.dimension + 3


def fit(points, values, space: Space,
        bound: Callable[[np.ndarray], np.ndarray] | None = None) -> Fit:
    if space.lower is None:
        space = space.spanning(points)
    x = space.scale(points)
    y = np.asarray(values, dtype=float)
    if y.ndim != 1 or len(y) != len(x):
        raise SurrogateError(f"{len(x)} points but values of shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise SurrogateError("values hold a NaN or infinite entry")
    if len(x) < minimum_points(space):
        raise SurrogateError(
            f"{len(x)} points are too few to fit in {space.dimension} axes "
            f"(at least {minimum_points(space)})")
    if len(np.unique(x, axis=0)) != len(x):
        raise SurrogateError("points hold a duplicate")

    # One BLAS thread, because a threaded reduction can change the last bits and with
    # them the sampled points
    models: dict[str, GPModel | PolyModel] = {"gp": GPModel(), "poly": PolyModel()}

    # Constraint surfaces bend along both slew axes, which a cubic in log slew follows better
    # than the GP once enough points are in
    if len(x) >= CUBIC_MINIMUM:
        models["cubic"] = PolyModel(CUBIC_ORDER)
    with threadpool_limits(limits=1):
        loo = {name: model.fit(x, y) for name, model in models.items()}

    # Worst leave-one-out residual, relative to the bound when one is given
    scores = {name: result.score(y, bound) for name, result in loo.items()}
    return Fit(space, as_points(points, space.dimension), y, models, loo, pick_winner(scores), scores)



def fit_best(points, values, spaces, bound: Callable[[np.ndarray], np.ndarray] | None = None) -> Fit:
    """Fit in each space and keep the fit whose winning model has the least leave-one-out score."""
    spaces = (spaces,) if isinstance(spaces, Space) else tuple(spaces)
    if not spaces:
        raise SurrogateError("no space to fit in")
    fits = [fit(points, values, space, bound) for space in spaces]
    best = min(range(len(fits)), key=lambda number: (fits[number].scores[fits[number].model_name], number))
    return fits[best]
