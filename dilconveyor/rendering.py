"""Template environment."""

import jinja2


def environment():
    """Return a new environment over the package's templates, which refuses an undefined value."""
    return jinja2.Environment(
        loader=jinja2.PackageLoader("dilconveyor", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
