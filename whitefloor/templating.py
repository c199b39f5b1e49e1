"""jinja2 templates of netlists and testbenches"""

import functools
import pathlib

import jinja2


class TemplateError(ValueError):
    """A template that cannot be found or rendered."""


# Keep one environment per template folder, so that a template is compiled
# once and not once per deck. jinja2 compiles it again when the file's
# modification time changes.
@functools.lru_cache(maxsize=None)
def environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        auto_reload=True,
    )


def render(template, **context):
    """Render a jinja2 template, failing on any name that the context lacks."""
    template = pathlib.Path(template)
    try:
        return environment(str(template.parent.resolve())).get_template(template.name).render(**context)
    except jinja2.TemplateNotFound as error:
        raise TemplateError(f"template not found: {template}") from error
    except (jinja2.UndefinedError, jinja2.TemplateSyntaxError) as error:
        raise TemplateError(f"{template}: {error}") from error


def write(path, text):
    """Write a rendered file, making its folder, and say so."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", flush=True)
