# Make runs this file with the system Python as it reads the Makefile, before the virtual environment
# exists, so it imports nothing of the package and reads the modules with ast.
import ast
import re
import sys
import tomllib
from pathlib import Path

PACKAGE = "etalonlib"
ROOT = Path(__file__).resolve().parent.parent
LOADERS = ("import_module", "__import__")
UNSAFE = re.compile(r"[\s:%#$]")   # characters that a make prerequisite cannot carry


class SourceError(Exception):
    pass


def in_package(name):
    return name == PACKAGE or name.startswith(PACKAGE + ".")


def statements(node):
    """Every statement below node, inside functions, classes and compound statements alike."""
    for child in ast.iter_child_nodes(node):
        if isinstance(child, (ast.stmt, ast.excepthandler, ast.match_case)):
            yield child
            yield from statements(child)


def bound_names(tree):
    """Names that a module binds outside its functions and classes, and whether it star-imports."""
    names, star = set(), False
    pending = list(tree.body)
    while pending:
        node = pending.pop()
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            for alias in node.names:
                star |= alias.name == "*"
                names.add(alias.asname or alias.name.split(".")[0])
        else:
            if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store):
                names.add(node.id)
            pending += ast.iter_child_nodes(node)
    return names, star


class Package:
    def __init__(self, root):
        self.root = Path(root)
        self.texts = {}
        self.trees = {}
        self.found = {}   # files that each module other than cli.py imports
        self.strings = {}

    # FILES
    def text(self, path):
        if path not in self.texts:
            try:
                self.texts[path] = path.read_bytes().decode("utf-8")
            except (OSError, UnicodeDecodeError) as error:
                raise SourceError(f"{path}: cannot read: {error}") from error
        return self.texts[path]

    def tree(self, path):
        if path not in self.trees:
            try:
                self.trees[path] = ast.parse(self.text(path), filename=str(path))
            except (SyntaxError, ValueError) as error:
                raise SourceError(f"{path}: cannot parse: {error}") from error
        return self.trees[path]

    def module_file(self, name):
        """The file of a dotted module of the package, or None when the name is no module."""
        base = self.root.joinpath(*name.split("."))
        if (base / "__init__.py").is_file():
            return base / "__init__.py"
        if base.with_suffix(".py").is_file():
            return base.with_suffix(".py")
        return None

    def modules(self):
        return sorted(path for path in (self.root / PACKAGE).rglob("*.py") if "__pycache__" not in path.parts)

    def data_files(self):
        """Deck templates, grammar and every other file that pyproject.toml installs with the package."""
        path = self.root / "pyproject.toml"
        try:
            patterns = tomllib.loads(self.text(path))["tool"]["setuptools"]["package-data"][PACKAGE]
        except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise SourceError(f"{path}: no package data of {PACKAGE} under [tool.setuptools.package-data] "
                              f"({error!r})") from error
        package = self.root / PACKAGE
        return sorted({file for pattern in patterns for file in package.glob(pattern) if file.is_file()})

    # IMPORTS
    def loaded(self, target, path, line):
        """Files of a module and of every package above it, all of which Python runs on its import."""
        parts = target.split(".")
        files = []
        for count in range(1, len(parts) + 1):
            file = self.module_file(".".join(parts[:count]))
            if file is None:
                raise SourceError(f"{path}:{line}: import of {target}, which names no file of the package")
            files.append(file)
        return files

    def absolute(self, path, node):
        if node.level == 0:
            return node.module
        parts = list(path.relative_to(self.root).with_suffix("").parts)
        parts.pop()   # a module's own name, or __init__ of a package
        if node.level - 1 >= len(parts):
            raise SourceError(f"{path}:{node.lineno}: relative import above the top of the package")
        parts = parts[:len(parts) - node.level + 1]
        return ".".join(parts + ([node.module] if node.module else []))

    def imports(self, path, nodes):
        """Files of the package that the import statements among nodes load."""
        found = []
        for node in nodes:
            if isinstance(node, ast.Import):
                found += [file for alias in node.names if in_package(alias.name)
                          for file in self.loaded(alias.name, path, node.lineno)]
            elif isinstance(node, ast.ImportFrom):
                target = self.absolute(path, node)
                if in_package(target):
                    found += self.imported_names(target, node, path)
        return found + self.loaded_by_call(path, nodes)

    def imported_names(self, target, node, path):
        files = self.loaded(target, path, node.lineno)
        for alias in node.names:
            if alias.name == "*":
                continue
            file = self.module_file(f"{target}.{alias.name}")
            if file is not None:
                files.append(file)
            elif files[-1].name == "__init__.py":
                names, star = bound_names(self.tree(files[-1]))
                if alias.name not in names and not star:
                    raise SourceError(f"{path}:{node.lineno}: {alias.name} is neither a module of {target} "
                                      f"nor defined in {files[-1]}")
        return files

    def loaded_by_call(self, path, nodes):
        """Modules named by import_module or __import__ with a literal name."""
        if not any(loader in self.text(path) for loader in LOADERS):
            return []
        found = []
        for statement in nodes:
            for node in ast.walk(statement):
                if not (isinstance(node, ast.Call) and node.args):
                    continue
                function = node.func.id if isinstance(node.func, ast.Name) else getattr(node.func, "attr", None)
                first = node.args[0]
                if (function in LOADERS and isinstance(first, ast.Constant) and isinstance(first.value, str)
                        and in_package(first.value)):
                    found += self.loaded(first.value, path, node.lineno)
        return found

    # DATA FILES
    def names(self, path, file):
        """Whether a module holds the data file's name, alone or at the end of a path, as a string."""
        if file.name not in self.text(path):
            return False
        if path not in self.strings:
            self.strings[path] = {node.value for node in ast.walk(self.tree(path))
                                  if isinstance(node, ast.Constant) and isinstance(node.value, str)}
        return any(text == file.name or text.endswith("/" + file.name) for text in self.strings[path])

    def check_data_named(self):
        modules = self.modules()
        for file in self.data_files():
            if not any(self.names(path, file) for path in modules):
                raise SourceError(f"{file}: package data that no module names by its file name, so no step "
                                  "can depend on it")

    # STEPS
    def step_sources(self, step):
        """cli.py, the modules that the step's command loads, followed through every import, and the
        data files that those modules name, as paths relative to the root."""
        cli = self.module_file(f"{PACKAGE}.cli")
        if cli is None:
            raise SourceError(f"{self.root / PACKAGE}: no cli.py")
        tree = self.tree(cli)
        commands = {node.name: node for node in tree.body
                    if isinstance(node, ast.FunctionDef) and node.name.startswith("cmd_")}
        if f"cmd_{step}" not in commands:
            raise SourceError(f"{cli}: no function cmd_{step} for the step {step}")

        # A command that calls another command takes on its imports too
        chosen, pending = set(), [f"cmd_{step}"]
        while pending:
            command = pending.pop()
            chosen.add(command)
            pending += [node.id for node in ast.walk(commands[command])
                        if isinstance(node, ast.Name) and node.id in commands and node.id not in chosen]

        # The other commands' imports are left out, and everything else in cli.py is kept
        nodes = []
        for node in tree.body:
            if getattr(node, "name", None) in commands and node.name not in chosen:
                continue
            nodes += [node, *statements(node)]
        sources = {cli}
        pending = self.loaded(f"{PACKAGE}.cli", cli, 1)[:-1] + self.imports(cli, nodes)
        while pending:
            path = pending.pop()
            if path not in sources:
                sources.add(path)
                if path not in self.found:
                    self.found[path] = self.imports(path, list(statements(self.tree(path))))
                pending += self.found[path]

        sources |= {file for file in self.data_files() if any(self.names(path, file) for path in sources)}
        paths = sorted(path.relative_to(self.root).as_posix() for path in sources)
        for path in paths:
            if UNSAFE.search(path):
                raise SourceError(f"{path}: a file name that make cannot take as a prerequisite")
        return paths


def step_sources(steps, root=ROOT):
    """Sources of each step, keyed by step."""
    package = Package(root)
    package.check_data_named()
    return {step: package.step_sources(step) for step in steps}


def main(argv=None):
    steps = sys.argv[1:] if argv is None else argv
    if not steps:
        print("usage: prerequisites.py STEP...", file=sys.stderr)
        return 2
    try:
        sources = step_sources(steps)
    except SourceError as error:
        print(f"prerequisites.py: error: {error}", file=sys.stderr)
        return 1

    # One line of step:path words, which the Makefile sorts out by step
    print(" ".join(f"{step}:{path}" for step in steps for path in sources[step]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
