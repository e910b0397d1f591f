# ------------------------------------------------------------------
# route/__init__.py  Own track-grid router
# ------------------------------------------------------------------
from apposedpairs.route.grid import Grid
from apposedpairs.route.router import RouteError, Router

__all__ = ["Grid", "RouteError", "Router"]
