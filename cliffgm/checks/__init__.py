"""Layout checks of the project that the sign-off does not make."""
