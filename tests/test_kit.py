import difflib
import os
import unittest
from pathlib import Path

MODELS = Path("libs.tech/ngspice/models")
PATCHED = {MODELS / "sg13g2_svaricaphv_mod.lib", MODELS / "sg13g2_svaricaphv_mod_mismatch.lib"}
FIX = "tlevc = 1"


def kit_roots():
    installed, copy = os.environ.get("KIT_INSTALLED"), os.environ.get("KIT_COPY")
    if not installed or not copy:
        raise RuntimeError("KIT_INSTALLED and KIT_COPY are not set (make test sets them)")
    return Path(installed, "ihp-sg13g2"), Path(copy, "ihp-sg13g2")


def differences(installed, copy):
    """Every way in which the copy differs from the installed kit, as text lines."""
    found = []
    for folder, subfolders, files in os.walk(copy):
        for name in subfolders + files:
            path = Path(folder, name)
            relative = path.relative_to(copy)
            original = installed / relative
            if path.is_symlink():
                if Path(os.path.realpath(path)) != Path(os.path.realpath(original)):
                    found.append(f"{relative}: links to {os.readlink(path)}")
            elif path.is_dir():
                if not original.is_dir():
                    found.append(f"{relative}: a folder the kit does not have")
            elif relative not in PATCHED:
                found.append(f"{relative}: a copied file, not a link")
            else:
                found += patch_differences(original.read_text(), path.read_text(), relative)
    for folder, subfolders, files in os.walk(installed):
        for name in subfolders + files:
            relative = Path(folder, name).relative_to(installed)
            if not os.path.lexists(copy / relative) and not any(os.path.islink(copy / parent)
                                                                 for parent in relative.parents):
                found.append(f"{relative}: missing from the copy")
        subfolders[:] = [name for name in subfolders if not os.path.islink(copy / Path(folder, name).relative_to(installed))]
    return found


def patch_differences(original, patched, relative):
    """The kit's fix adds exactly one token, tlevc = 1, to the dsubw model card."""
    changed = [line for line in difflib.ndiff(original.splitlines(), patched.splitlines()) if line[:2] in ("- ", "+ ")]
    if len(changed) != 2:
        return [f"{relative}: {len(changed)} changed lines, the fix changes one"]
    removed, added = changed[0][2:], changed[1][2:]
    if not removed.startswith(".model dsubw d ") or added != f"{removed} {FIX}":
        return [f"{relative}: '{removed}' became '{added}'"]
    return []


class KitCopy(unittest.TestCase):
    def test_copy_is_the_kit_with_its_fix(self):
        installed, copy = kit_roots()
        self.assertTrue((copy / MODELS).is_dir(), f"no kit copy at {copy}")
        self.assertEqual(differences(installed, copy), [])

    def test_fix_is_applied(self):
        _, copy = kit_roots()
        for relative in PATCHED:
            self.assertIn(FIX, (copy / relative).read_text(), relative)


class PatchCheck(unittest.TestCase):
    CARD = ".model dsubw d is = 2.45E-17 vj = 0.1 cta = 1E-06"

    def test_the_fix_alone_passes(self):
        self.assertEqual(patch_differences(f"a\n{self.CARD}\nb\n", f"a\n{self.CARD} {FIX}\nb\n", "x"), [])

    def test_another_change_fails(self):
        self.assertTrue(patch_differences(f"a\n{self.CARD}\n", f"a\n{self.CARD.replace('0.1', '0.2')} {FIX}\n", "x"))
        self.assertTrue(patch_differences(f"a\n{self.CARD}\n", f"b\n{self.CARD} {FIX}\n", "x"))

    def test_missing_fix_fails(self):
        self.assertTrue(patch_differences(f"{self.CARD}\n", f"{self.CARD}\n", "x"))

    def test_fix_on_another_card_fails(self):
        card = ".model dpw d vj = 0.1"
        self.assertTrue(patch_differences(f"{card}\n", f"{card} {FIX}\n", "x"))


if __name__ == "__main__":
    unittest.main()
