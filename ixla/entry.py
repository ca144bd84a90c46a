"""Every command's last line of defence: a failure a user can meet is one line naming what and
where, never a traceback.  Exit 2 for bad input or a missing/unusable tool, kit or file; 1 for a
run that failed (a simulation, a tool's own error); 130 on Ctrl-C.  IXLA_DEBUG=1 re-raises."""
from __future__ import annotations

import os
import sys


def _line(e: BaseException) -> str:
    text = str(e).strip().splitlines()
    return text[0] if text else type(e).__name__


def run_main(prog: str, main, argv=None) -> int:
    from ixla.errors import UsageError
    from ixla.kit import KitError
    try:
        return main(argv) or 0
    except KeyboardInterrupt:
        print(f"{prog}: interrupted", file=sys.stderr)
        return 130
    except SystemExit:
        raise
    except BaseException as e:
        if os.environ.get("IXLA_DEBUG"):
            raise
        if isinstance(e, (UsageError, ValueError, KitError, FileNotFoundError, PermissionError, IsADirectoryError,
                          NotADirectoryError, FileExistsError)):
            code = 2
        else:
            code = 1
        where = f" ({e.filename})" if isinstance(e, OSError) and e.filename and str(e.filename) not in str(e) else ""
        print(f"{prog}: error: {_line(e)}{where}", file=sys.stderr)
        return code
