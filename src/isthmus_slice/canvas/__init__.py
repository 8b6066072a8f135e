BACKENDS = ("gdstk", "laygo2")


def canvas_class(backend):
    if backend == "gdstk":
        from .gdstk_backend import GdstkCanvas
        return GdstkCanvas
    if backend == "laygo2":
        from .laygo2_backend import Laygo2Canvas
        return Laygo2Canvas
    raise ValueError(f"unknown canvas backend {backend!r}, expected one of {', '.join(BACKENDS)}")
