import subprocess


def test_catch2_cases(girdgen_tests):
    result = subprocess.run([girdgen_tests, "--order", "decl", "--rng-seed", "1"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
