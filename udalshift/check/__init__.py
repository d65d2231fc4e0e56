"""The project's own checks. Their error, CheckError, is in udalshift.errors."""
