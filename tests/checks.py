# =============================================================================
# checks.py                 Runner for the measurement scripts' short tests
# =============================================================================


def run(checks):
    failures = 0
    for name, check in checks:
        try:
            check()
            print(f"pass  {name}")
        except AssertionError as error:
            failures += 1
            print(f"FAIL  {name}: {error}")
    return 1 if failures else 0
