from .canvas import Canvas, canvas, RuleDeck, rules

__all__ = ["Canvas", "canvas", "RuleDeck", "rules"]
