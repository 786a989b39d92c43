import ast
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "imports")
PACKAGE = "upd"
# a module imports from the top level, its own group and the groups before it
GROUPS = ("", "draw", "model", "check")


class GroupError(Exception):
    pass


def group_of(parts, package):
    """The group of a module or package named by its dotted parts below upd, which must exist under the folder
    package; a name that is not a group is a top-level module, and no parts name the package itself."""
    if not parts:
        return ""
    if parts[0] in GROUPS[1:]:
        module = os.path.join(package, parts[0], parts[1] + ".py") if len(parts) > 1 else None
        group = parts[0]
    else:
        module = os.path.join(package, parts[0] + ".py")
        group = ""
    if module and not os.path.isfile(module):
        raise GroupError(f"{PACKAGE}.{'.'.join(parts[:2] if group else parts[:1])}: no such module")
    return group


def targets(node, parts):
    """The dotted parts below upd of every module that an import statement reaches from the module parts."""
    if isinstance(node, ast.Import):
        names = [alias.name.split(".") for alias in node.names]
        return [name[1:] for name in names if name[0] == PACKAGE]
    if node.level:
        base = [PACKAGE, *parts[:-1]]
        if node.level - 1 > len(base) - 1:
            raise GroupError(f"line {node.lineno}: the relative import leaves {PACKAGE}")
        base = base[:len(base) - (node.level - 1)]
        module = base + (node.module.split(".") if node.module else [])
    else:
        module = node.module.split(".")
    if module[0] != PACKAGE:
        return []
    below = module[1:]
    if not below:
        return [[alias.name] for alias in node.names]
    if len(below) == 1 and below[0] in GROUPS[1:]:
        return [below + [alias.name] for alias in node.names]
    return [below]


def dynamic(function):
    """Whether a call imports a module by name: __import__ or importlib's import_module."""
    if isinstance(function, ast.Name):
        return function.id in ("__import__", "import_module")
    return isinstance(function, ast.Attribute) and function.attr in ("__import__", "import_module")


def upward_imports(root):
    """Every import under root/upd that reaches a later group, as "PATH: line N: TEXT"; a tree without modules,
    a garbled module or a folder that is not a group fails."""
    package = os.path.join(root, PACKAGE)
    if not os.path.isdir(package):
        raise GroupError(f"{package}: no such package")
    found, modules = [], 0
    for folder, subfolders, names in os.walk(package):
        subfolders[:] = sorted(name for name in subfolders if name != "__pycache__")
        relative = os.path.relpath(folder, package)
        parts = [] if relative == "." else relative.split(os.sep)
        if parts and (len(parts) > 1 or parts[0] not in GROUPS[1:]):
            raise GroupError(f"{folder}: {'/'.join(parts)} is not a group of {PACKAGE}")
        own = GROUPS.index(parts[0] if parts else "")
        for name in sorted(name for name in names if name.endswith(".py")):
            path = os.path.join(folder, name)
            shown = os.path.relpath(path, root)
            try:
                with open(path, encoding="utf-8") as handle:
                    tree = ast.parse(handle.read(), path)
            except (SyntaxError, UnicodeDecodeError) as error:
                raise GroupError(f"{shown}: garbled module ({error})") from None
            modules += 1
            module_parts = parts + [os.path.splitext(name)[0]]
            for node in ast.walk(tree):
                if isinstance(node, ast.Call) and dynamic(node.func):
                    raise GroupError(f"{shown}: line {node.lineno}: a module imported by name at run time, which "
                                     f"this test cannot judge")
                if not isinstance(node, (ast.Import, ast.ImportFrom)):
                    continue
                try:
                    reached = targets(node, module_parts)
                except GroupError as error:
                    raise GroupError(f"{shown}: {error}") from None
                for target in reached:
                    try:
                        group = group_of(target, package)
                    except GroupError as error:
                        raise GroupError(f"{shown}: line {node.lineno}: {error}") from None
                    if GROUPS.index(group) > own:
                        found.append(f"{shown}: line {node.lineno}: imports {PACKAGE}.{'.'.join(target)} of the "
                                     f"later group {group}")
    if not modules:
        raise GroupError(f"{package}: no modules")
    return found


def tree(files):
    """A temporary project root holding files, a mapping of paths below it to their text."""
    folder = tempfile.TemporaryDirectory()
    for path, text in files.items():
        full = os.path.join(folder.name, path)
        os.makedirs(os.path.dirname(full), exist_ok=True)
        with open(full, "w", encoding="utf-8") as handle:
            handle.write(text)
    return folder


class ImportTest(unittest.TestCase):
    def assertFound(self, files, *expected):
        with tree(files) as root:
            self.assertEqual(upward_imports(root), list(expected))

    def assertFails(self, files, message):
        with tree(files) as root:
            with self.assertRaisesRegex(GroupError, message):
                upward_imports(root)

    def test_project(self):
        self.assertEqual(upward_imports(ROOT), [])

    def test_planted_upward_import(self):
        self.assertEqual(upward_imports(os.path.join(CASES, "upward")),
                         ["upd/draw/bench.py: line 3: imports upd.model.characterise of the later group model"])

    def test_each_group_against_the_later_ones(self):
        pairs = (("", "draw"), ("", "model"), ("", "check"), ("draw", "model"), ("model", "check"), ("draw", "check"))
        for own, later in pairs:
            with self.subTest(own=own, later=later):
                path = os.path.join("upd", own, "x.py") if own else "upd/x.py"
                self.assertFound({path: f"from upd.{later} import y\n", f"upd/{later}/y.py": ""},
                                 f"{path}: line 1: imports upd.{later}.y of the later group {later}")

    def test_earlier_and_own_group_pass(self):
        pairs = (("draw", ""), ("model", "draw"), ("check", "model"), ("check", "draw"), ("model", "model"))
        for own, earlier in pairs:
            with self.subTest(own=own, earlier=earlier):
                source = f"from upd.{earlier} import y\n" if earlier else "from upd import y\n"
                target = f"upd/{earlier}/y.py" if earlier else "upd/y.py"
                self.assertFound({f"upd/{own}/x.py": source, target: ""})

    def test_forms_of_import(self):
        for source in ("import upd.check.y\n", "from upd.check.y import z\n", "from upd import check\n",
                       "from ..check import y\n", "from ..check.y import z\n"):
            with self.subTest(source=source):
                self.assertFound({"upd/model/x.py": source, "upd/check/y.py": ""},
                                 f"upd/model/x.py: line 1: imports upd.{'check.y' if 'y' in source else 'check'} of "
                                 f"the later group check")

    def test_the_package_itself(self):
        self.assertFound({"upd/check/x.py": "import upd\nfrom upd import files\n", "upd/files.py": ""})

    def test_import_by_name_fails(self):
        for source in ("import importlib\nimportlib.import_module('upd.check.y')\n", "__import__('upd.check.y')\n",
                       "from importlib import import_module\nimport_module('upd.check.y')\n"):
            with self.subTest(source=source):
                self.assertFails({"upd/draw/x.py": source}, r"upd/draw/x.py: line \d: a module imported by name")

    def test_import_inside_a_function(self):
        self.assertFound({"upd/draw/x.py": "def f():\n    from upd.model import y\n", "upd/model/y.py": ""},
                         "upd/draw/x.py: line 2: imports upd.model.y of the later group model")

    def test_garbled_module_fails(self):
        self.assertFails({"upd/draw/x.py": "from upd.model import (\n"}, r"upd/draw/x.py: garbled module")

    def test_missing_package_fails(self):
        self.assertFails({"other/x.py": ""}, r"upd: no such package")

    def test_package_without_modules_fails(self):
        self.assertFails({"upd/notes.txt": ""}, r"upd: no modules")

    def test_unknown_group_fails(self):
        self.assertFails({"upd/study/x.py": ""}, r"study is not a group of upd")
        self.assertFails({"upd/draw/x.py": "from upd.study import y\n"},
                         r"upd/draw/x.py: line 1: upd.study: no such module")
        self.assertFails({"upd/draw/x.py": "from upd.model import y\n"}, r"line 1: upd.model.y: no such module")

    def test_relative_import_out_of_the_package_fails(self):
        self.assertFails({"upd/draw/x.py": "from ... import y\n"}, r"the relative import leaves upd")


if __name__ == "__main__":
    unittest.main()
