"""Make's own expansion of a Makefile variable or function (views.mk, char.mk): the tests take lists
such as LIB_RESIM from make itself rather than reading the files with a pattern."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def expand(expr: str, drop_env: tuple = ()) -> str:
    """The text make gives for `expr` (e.g. '$(LIB_RESIM)' or '$(call lib_runs,cedar_tspc_div2_tt)');
    drop_env: environment variables left out (make's default rather than this run's)."""
    env = {k: v for k, v in os.environ.items() if k not in drop_env + ("MAKEFLAGS", "MFLAGS")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "--eval", f"cedar-print-expr: ; @echo {expr}",
                        "cedar-print-expr"], cwd=REPO, env=env, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"make could not expand {expr}: {r.stderr.strip()}")
    return r.stdout.strip()


def words(var: str, drop_env: tuple = ()) -> list[str]:
    return expand(f"$({var})", drop_env).split()
