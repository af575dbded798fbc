# ----------------------------------------------------------------------------
# render.py   Jinja2 rendering of netlists and layout scripts
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template: str, target: Path, **values) -> Path:
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(environment().get_template(template).render(**values))
    return target
