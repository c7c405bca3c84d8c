//! Output writers

pub mod case_folder;
pub mod design_rules;
pub mod kit_error;
pub mod liberty;
pub mod library_report;
pub mod line_report;
pub mod plot;
pub mod stage_report;
pub mod sdf;
pub mod spef;
pub mod stage_files;
pub mod verilog;

/// Today's date in UTC as YYYY-MM-DD, for the headers of SPEF and SDF files
pub fn utc_date() -> String {
    let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|elapsed| elapsed.as_secs()).unwrap_or(0);
    civil_date(seconds / 86_400)
}

/// The date `days` after 1970-01-01 in the proleptic Gregorian calendar
fn civil_date(days: u64) -> String {
    // Count from 0000-03-01, so that each leap day ends its year
    let shifted = days + 719_468;
    let era = shifted / 146_097;
    let day_of_era = shifted % 146_097;
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let shifted_month = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * shifted_month + 2) / 5 + 1;
    let month = if shifted_month < 10 { shifted_month + 3 } else { shifted_month - 9 };
    let year = year_of_era + era * 400 + u64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

#[cfg(test)]
mod tests {
    #[test]
    fn dates_are_civil() {
        assert_eq!(super::civil_date(0), "1970-01-01");
        assert_eq!(super::civil_date(11_016), "2000-02-29");
        assert_eq!(super::civil_date(20_443), "2025-12-21");
    }
}
