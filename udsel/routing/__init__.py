"""Routing: Metal2 verticals from device pins to Metal3 trunks, as a z3 model."""
from .route import PinReq, Route, RoutingError, route  # noqa: F401
